* junctions: one finger as=ad=w*0.34u, ps=pd=2(w+0.34u); multi-finger as=ad=w*0.19u, ps=pd=w
.subckt dawlatch_header VDD VSS VREFP PD CLK LADTOP CLKG CLKGB LCLK

* header gate driver, 1.2 pF of header gate
XMPD1 PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMND1 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMPD2 PDG PDB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14e-12 ad=1.14e-12 ps=6e-6 pd=6e-6
XMND2 PDG PDB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.57e-12 ad=0.57e-12 ps=3e-6 pd=3e-6

* header switch: 5 ohm at ss_cold with 0.85 V of gate drive, 0.5% of the ladder
* off at sleep with its gate 0.23 to 0.47 V above the source, so its leakage is negligible
XMH LADTOP PDG VREFP VDD sg13_lv_pmos w=1000u l=0.13u ng=100 as=190e-12 ad=190e-12 ps=1000e-6 pd=1000e-6

* clkg = clk or pd, the clock generator's local clock: track while asleep. clkgb, the same
* nor made strong, drives the slices' comparator clocks along the row (about 210 fF drawn).
* the pd-gated pmos sit at the rail for the same reason as below; l 0.2 and 1.5 times as
* wide, being off asleep: the same drive at ss for a third of the off current at ff_hot
XMPG1 NG1 PD VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6
XMPG2 CLKN CLK NG1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMNG1 CLKN CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMNG2 CLKN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMPG3 CLKG CLKN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMNG3 CLKG CLKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMPB1 NB1 PD VDD VDD sg13_lv_pmos w=24u l=0.2u ng=6 as=4.76e-12 ad=4.76e-12 ps=30.38e-6 pd=30.38e-6
XMPB2 CLKGB CLK NB1 VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4e-12 ad=3.4e-12 ps=21.7e-6 pd=21.7e-6
XMNB1 CLKGB CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMNB2 CLKGB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* lclk = clk and not pd, a nand with the pd-gated nmos at the rail and an inverter.
* no node that the running clock moves is charged from vdd while asleep, to avoid sleep current.
* lclk's pmos at l 0.2, 1.5 times as wide: off asleep with VDD across it
XMPL1 LCLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMPL2 LCLKB PDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMNL1 LCLKB CLK NL1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMNL2 NL1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMPL3 LCLK LCLKB VDD VDD sg13_lv_pmos w=4.5u l=0.2u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-6 pd=9.68e-6
XMNL3 LCLK LCLKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6
.ends dawlatch_header
