* junctions: 0.34 um strips of w/ng, drain on ng/2 strips, source on ng/2+1
.subckt dawlatch_srlatch VDD VSS S R PD Q QB

* QB = nor(S, Q): S pulls QB down at once; its pull-up is off the critical path, so small,
* but high again within 0.5 ns of a clear so the stack below is cut before R falls
XM1 QB S VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 N1 S VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4 QB Q N1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Q = nor(R, QB) into THERM: R clears Q directly; a two-high stack sets it (the
* three-high stack with PD took 171 ps at ss_cold); l 0.15 halves its off current asleep
XM5 Q R VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM6 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 N2 R VDD VDD sg13_lv_pmos w=6u l=0.15u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XM9 Q QB N2 VDD sg13_lv_pmos w=6u l=0.15u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* PD clears Q against the stack (ratioed, 2 um against 2 x 6 um pmos); QB then rises and
* cuts the stack, so nothing conducts while PD is held
XM7 Q PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
