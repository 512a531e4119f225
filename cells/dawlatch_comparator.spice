* junctions: 0.34 um strips of w/ng, drain on ng/2 strips, source on ng/2+1
.subckt dawlatch_comparator VDD VSS XP XN SC SCB OUTP OUTN

* input pair, 9 um2 each, so the pair leaves room in 2.6 mV for the latch and switches
XM1 DP XP TAIL VSS sg13_lv_nmos w=6u l=0.4u ng=2 as=1.53p ad=1.02p ps=8.04u pd=5.36u
XM2 DN XN TAIL VSS sg13_lv_nmos w=6u l=0.4u ng=2 as=1.53p ad=1.02p ps=8.04u pd=5.36u

* small tail, pair near weak inversion for first-stage gain
XM3 TAIL SC VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* integrating node reset
XM4 DP SC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 DN SC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch tail, wide to keep TOP near VDD while the latch regenerates;
* l 0.15 halves its off current asleep (4.3 to 2.2 nA/um at ff_hot) for 14% less drive, made up in width
XM6 TOP SCB VDD VDD sg13_lv_pmos w=9.2u l=0.15u ng=4 as=2.35p ad=1.56p ps=15.8u pd=10.6u

* latch pmos: l 0.16 halves the offset from the absolute length spread at l 0.13
XM7 LP LN TOP VDD sg13_lv_pmos w=3.7u l=0.16u ng=2 as=1.26p ad=0.629p ps=8.76u pd=4.38u
XM8 LN LP TOP VDD sg13_lv_pmos w=3.7u l=0.16u ng=2 as=1.26p ad=0.629p ps=8.76u pd=4.38u

* latch nmos, l 0.25 for a lower threshold at ss_cold
XM9 LP LN VSS VSS sg13_lv_nmos w=0.7u l=0.25u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM10 LN LP VSS VSS sg13_lv_nmos w=0.7u l=0.25u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* latch reset and input, released as DP and DN fall
* wide so the latch waits for first-stage gain; 1 um2 for matching
XM11 LP DP VSS VSS sg13_lv_nmos w=5u l=0.2u ng=4 as=1.28p ad=0.85p ps=9.54u pd=6.36u
XM12 LN DN VSS VSS sg13_lv_nmos w=5u l=0.2u ng=4 as=1.28p ad=0.85p ps=9.54u pd=6.36u

* output buffers: the latch sees the same load whatever state the sr latch holds
XM13 BP LP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 BP LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM15 OUTP BP VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM16 OUTP BP VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM17 BN LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM18 BN LN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM19 OUTN BN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM20 OUTN BN VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends
