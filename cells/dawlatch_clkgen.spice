* dawlatch_clkgen: non-overlapping phases from CLKG (high = track)
* PH1E = CLKG and not PH2     falls first at the falling CLKG edge (sampling)
* PH1  = CLKG and not PH2     same gate, weaker, so it falls after PH1E
* PH2  = not CLKG and not PH1 rises after the PH1 line has fallen, falls first at the rising edge
* CMP  = not CLKG and not PH1E delayed by four inverters (matched delay), falls at the rising edge
* PH1E and PH1 rise only after the PH2 line is low (feedback from the line, not the gate)
* each line drives eight phasebuf inputs (seven slices, one MDAC port) and about 20 fF of route
* the sampling path is three skewed stages: nand (strong PMOS), driver (strong NMOS), phasebuf
* CLKG input: 29 um of gate, about 40 fF (two nands, two nors); the header gate is sized for it
* junctions: as=ad=0.17u*w*(ng+1)/ng, ps=pd=(ng+1)*(w/ng+0.34u)
.subckt dawlatch_clkgen VDD VSS CLKG PH1E PH1 PH2 CMP

* PH2 line feedback, high threshold so ph2b rises early in the PH2 fall
xfb_n ph2b PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfb_p ph2b PH2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PH1E: nand skewed for the rising ne, driver skewed for the falling line (about 110 fF)
xne_na ne CLKG xne VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xne_nb xne ph2b VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xne_pa ne CLKG VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=1.275p ad=1.275p ps=8.52u pd=8.52u
xne_pb ne ph2b VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=1.275p ad=1.275p ps=8.52u pd=8.52u
xde_n PH1E ne VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u
xde_p PH1E ne VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=10.02u pd=10.02u

* PH1: same logic with a weaker nand, line carries the S1 loads through the phasebuf gates (about 130 fF)
xnt_na nt CLKG xnt VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnt_nb xnt ph2b VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnt_pa nt CLKG VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xnt_pb nt ph2b VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdt_n PH1 nt VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u
xdt_p PH1 nt VDD VDD sg13_lv_pmos w=10u l=0.13u ng=3 as=2.267p ad=2.267p ps=14.69u pd=14.69u

* PH2: nor drives the line directly; CLKG pull-down sets the fast fall, PH1 sits next to the output
xnj_pb xnj CLKG VDD VDD sg13_lv_pmos w=10u l=0.13u ng=3 as=2.267p ad=2.267p ps=14.69u pd=14.69u
xnj_pa PH2 PH1 xnj VDD sg13_lv_pmos w=10u l=0.13u ng=3 as=2.267p ad=2.267p ps=14.69u pd=14.69u
xnj_na PH2 PH1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnj_nb PH2 CLKG VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CMP: four-inverter delay from the PH1E line, tracks gate delay across corners
xd0_n d0 PH1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd0_p d0 PH1E VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd1_n d1 d0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1_p d1 d0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd2_n d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2_p d2 d1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd3_n d3 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3_p d3 d2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnc_pb xnc d3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc_pa nc CLKG xnc VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc_na nc CLKG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnc_nb nc d3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1_n c1 nc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1_p c1 nc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdc_n CMP c1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdc_p CMP c1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=10.02u pd=10.02u
.ends dawlatch_clkgen
