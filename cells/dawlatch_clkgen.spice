* junctions: as=ad=0.17u*w*(ng+1)/ng, ps=pd=(ng+1)*(w/ng+0.34u)
* every phase starts from CLK at the pin or from D, CLKG delayed: the reset phase from the
* rising clock for the length of the delay line, tracking from D to the falling clock
.subckt dawlatch_clkgen VDD VSS CLK PD CLKG RST TRKB SMPE SMP

* reset length: CLKG delayed by four inverters of l = 0.35 um and one of 0.2 um, then DB's
* driver. RST (about 780 ps at ss_cold, 910 ps at ss_hot) outlasts the stored charge's
* settling and most of the ladder taps' recovery from the tap bootstraps' charge; at l 0.4
* tracking fell to 320 ps at ss_hot, at l 0.3 RST left XP 5 mV unsettled at ss_cold
xd1n d1 CLKG VSS VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1p d1 CLKG VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd2n d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2p d2 d1 VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd3n d3 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3p d3 d2 VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd4n d4 d3 VSS VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd4p d4 d3 VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd5n DB d4 VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd5p DB d4 VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd6n D DB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xd6p D DB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* RST = CLK and not D: a nand on the pin, then the line driver (7 drawn slices, 370 fF);
* its 32 um pmos brings the slices' RSTB down about 460 ps after the rising CLK at ss (710
* ps with 8 um, time that the stored threshold lost), its 16 um nmos ends RST within 100 ps,
* and tracking follows. The nand's 6 um pmos keep RST's end in place against the wider
* driver gates.
* asleep D is high, so RST stays low although CLK runs; the driver's pmos at l 0.2, being
* off asleep with VDD across it (a quarter of the off current of l 0.13)
xrpa rstx CLK VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=10.02u pd=10.02u
xrpb rstx DB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=10.02u pd=10.02u
xrna rstx CLK xr VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnb xr DB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrdp RST rstx VDD VDD sg13_lv_pmos w=32u l=0.2u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u
xrdn RST rstx VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u

* TRKB = not ((CLK or PD) and D): one gate from the pin to the slices' bootstrap pull-downs,
* which set the sampling instant, and their comparator clocks, along the row (about 330 fF
* on the drawn slices). Its falling edge starts the tracking once RST ends, so the nmos pair
* is 12 um: 4 um left 150 to 230 ps of tracking at ss.
* the clk pmos and its pd-gated partner carry the sampling edge; pd at the rail, at l 0.2
* and 1.5 times as wide, being off asleep with VDD across it while CLK is low: the same
* edge at ss for a third of the off current at ff_hot. D's pmos only holds TRKB from the
* rising CLK until D rises, so it is small, at l 0.2 for the same reason
xtpp xt PD VDD VDD sg13_lv_pmos w=48u l=0.2u ng=12 as=8.84p ad=8.84p ps=56.42u pd=56.42u
xtpc TRKB CLK xt VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u
xtpd TRKB D VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtnd TRKB D xn VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=2.55p ad=2.55p ps=16.7u pd=16.7u
xtnc xn CLK VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=2.55p ad=2.55p ps=16.7u pd=16.7u
xtnp xn PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mdac ports: SMPE falls with the slices' input gates; its 1.5 um nmos matches their drawn
* pull-downs at the end of the row; SMP two inverters later, the off-asleep pmos at l 0.15.
* nmos stay at l 0.13: this kit's nmos leak more when longer (1.8 nA/um at l 0.13, 2.7 at
* 0.15, 16 at 0.4, ff_hot)
xsep SMPE TRKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsen SMPE TRKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs1p s1 SMPE VDD VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1n s1 SMPE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p SMP s1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n SMP s1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads until layout
xwd D VSS cparasitic c=2f
.ends dawlatch_clkgen
