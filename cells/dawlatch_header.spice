.subckt dawlatch_header VDD VSS VREFP PD LADTOP
XM1 LADTOP PD VREFP VDD sg13_lv_pmos w=10u l=0.13u ng=4 as=1e-12 ad=1e-12 ps=12e-6 pd=12e-6
.ends
