* junctions: 0.34 um strips of w/ng, drain on ng/2 strips, source on ng/2+1
.subckt dawlatch_comparator VDD VSS XP XN SC SCB OUTP OUTN

* input pair, 2.4 um2 each: its channel charge comes off the floating gates (184 mV
* common-mode fall at ss_cold), so area is held to the offset budget
XM1 DP XP TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM2 DN XN TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* tail: strong enough that DP, DN fall before the latch crowbar costs much energy
XM3 TAIL SC VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* integrating node reset, 1.5 um: DP and DN are 9 fF drawn and must be up early in RST, since
* their rise couples into XP and XN through the pair while the threshold is stored
XM4 DP SC VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM5 DN SC VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* latch tail, 8 um: regeneration at ss against the 12 fF that each latch node has drawn;
* l 0.2 holds its off current asleep near that of the former 5/0.15 um
XM6 TOP SCB VDD VDD sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* latch pmos carry the regeneration: short l, since at l 0.3 the decision took 240 ps longer
XM7 LP LN TOP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 LN LP TOP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch nmos, small: wider ones hold the nodes near mid-rail and slow the decision
XM9 LP LN VSS VSS sg13_lv_nmos w=0.7u l=0.25u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM10 LN LP VSS VSS sg13_lv_nmos w=0.7u l=0.25u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* latch reset and input, released as DP and DN fall; wide so the latch waits for
* first-stage gain; l 0.15 saves 18 fJ against l 0.2 for 0.3 mV more sigma
XM11 LP DP VSS VSS sg13_lv_nmos w=6u l=0.15u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XM12 LN DN VSS VSS sg13_lv_nmos w=6u l=0.15u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* output buffers: the latch sees the same load whatever state the sr latch holds;
* first nmos l 0.2 switches on earlier (threshold 0.44 V against 0.52 V at ss_cold),
* output pmos l 0.15 for its off current asleep
XM13 BP LP VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 BP LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM15 OUTP BP VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM16 OUTP BP VDD VDD sg13_lv_pmos w=1.5u l=0.15u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM17 BN LN VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM18 BN LN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM19 OUTN BN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM20 OUTN BN VDD VDD sg13_lv_pmos w=1.5u l=0.15u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends
