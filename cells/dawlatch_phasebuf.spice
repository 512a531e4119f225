* junctions: as=ad=0.17u*w*(ng+1)/ng, ps=pd=(ng+1)*(w/ng+0.34u)
.subckt dawlatch_phasebuf VDD VSS CLKGB RST TRKB RSTB TRKBD TRKS TRKSB TRKG SC SCB

* RSTB: two 12 um reset pmos, the tap bootstraps' off side and 15 fF drawn, about 50 fF;
* nmos at l 0.15, being off asleep
xrp RSTB RST VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrn RSTB RST VSS VSS sg13_lv_nmos w=2.5u l=0.15u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* TRKBD: TRKB two gates later; 1/0.5 um for its 12 fF of wiring
xtp TRK TRKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtn TRK TRKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp TRKBD TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn TRKBD TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TRKS: the input bootstraps' on phase, once TRKB is low and RST has ended at this slice,
* so that the input switches close only after the tap switches have opened; TRKSB its
* complement
xsp xs TRKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsq TRKS RST xs VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn TRKS TRKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsm TRKS RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbp TRKSB TRKS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbn TRKSB TRKS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRKG: grounds the tap bootstraps' bottom plates, two gates after TRKS, once their gates are
* down; earlier, the tap would be shorted to ground through the bottom-plate switches.
* 2 um pmos: its line runs to both tap bootstraps, about 25 fF drawn; its nmos small, being
* off asleep
xgp TRKG TRKSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgn TRKG TRKSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SC = TRKB and CLKGB: both lines are one gate from the clock pin, so SC rises two gates
* after the sampling edge's own gate; it falls at the rising clock. 3 um driver: the line is
* 17 fF drawn, with the comparator's tail and resets; its pmos at l 0.15, being off asleep
xnp scn TRKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnq scn CLKGB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnn scn TRKB xsc VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnm xsc CLKGB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcp SC scn VDD VDD sg13_lv_pmos w=3u l=0.15u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcn SC scn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* SCB: the latch tail
xbp SCB SC VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbn SCB SC VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends dawlatch_phasebuf
