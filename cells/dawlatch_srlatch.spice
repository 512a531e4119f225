* junctions: 0.34 um strips of w/ng, drain on ng/2 strips, source on ng/2+1
.subckt dawlatch_srlatch VDD VSS S R PD Q QB

* QB = nor(S, Q); tied-off third input mirrors PD so S and R see the same gates
* S and R nmos 1.5u for sharp set and clear, feedback 0.5u
XM1 QB S VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 QB VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 N1 VSS VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM5 N2 S N1 VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.22p ad=0.612p ps=8.56u pd=4.28u
XM6 QB Q N2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* Q = nor(R, PD, QB); 4.8u stack for the set edge into THERM, R pmos 3.6u as S
XM7 Q R VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM8 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 Q PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 N3 PD VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.22p ad=0.816p ps=9.24u pd=6.16u
XM11 N4 R N3 VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.22p ad=0.612p ps=8.56u pd=4.28u
XM12 Q QB N4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.22p ad=0.816p ps=9.24u pd=6.16u
.ends
