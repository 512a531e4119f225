* dawlatch_phasebuf: per-slice true and complement of the four phases
* one stage per phase: complement from an inverter, true through an always-on transmission gate
* sized against the inverter delay so the two edges meet (measured skews: doc/notes/sampler.rst)
* S1EB is the sampling edge: skewed inverter, strong PMOS, high threshold, rises first
* junctions: as=ad=0.17u*w*(ng+1)/ng, ps=pd=(ng+1)*(w/ng+0.34u)
.subckt dawlatch_phasebuf VDD VSS PH1E PH1 PH2 CMP S1E S1EB S1 S1B S2 S2B SC SCB

* PH1E: S1EB drives two 12u reset PMOS and the j preset (about 30 fF)
xe_n S1EB PH1E VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* xe_p is off asleep: l 0.15 halves its leakage (26 to 15 nA at ff_hot), width keeps the drive
xe_p S1EB PH1E VDD VDD sg13_lv_pmos w=7u l=0.15u ng=2 as=1.785p ad=1.785p ps=11.52u pd=11.52u
xe_tn PH1E VDD S1E VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ S1E unloaded
xe_tp PH1E VSS S1E VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PH1: four bootstrap drivers on S1 and S1B (about 8 fF each)
xt_n S1B PH1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ low threshold: S1B leads at turn-on
xt_p S1B PH1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xt_tn PH1 VDD S1 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xt_tp PH1 VSS S1 VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* PH2: join bootstrap, S2 carries its gp pull-down (2u)
xj_n S2B PH2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xj_p S2B PH2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xj_tn PH2 VDD S2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xj_tp PH2 VSS S2 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* CMP: comparator clocks, 10 fF each (stand-in until the comparator is in); small gate, larger
* inverter, so SC and SCB cross within 35 ps at every corner
xc_n SCB CMP VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xc_p SCB CMP VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xc_tn CMP VDD SC VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xc_tp CMP VSS SC VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* wire loads until layout
xws1e S1E VSS cparasitic c=2f
xws1eb S1EB VSS cparasitic c=2f
xws1 S1 VSS cparasitic c=2f
xws1b S1B VSS cparasitic c=2f
xws2 S2 VSS cparasitic c=2f
xws2b S2B VSS cparasitic c=2f
xwsc SC VSS cparasitic c=2f
xwscb SCB VSS cparasitic c=2f
.ends dawlatch_phasebuf
