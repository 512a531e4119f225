* junctions: as=ad=0.17u*w*(ng+1)/ng, ps=pd=(ng+1)*(w/ng+0.34u)

* input bootstrap: G = VIN + 0.8 VDD while tracking, 0 once SB rises. S is the on phase and
* SN its complement. The top pmos turns on first, while the bottom plate is still held at
* ground, and one gate later (SN) the bottom plate leaves ground and meets VIN. SB opens the
* bottom plate's pmos as it starts the pull-down, because the pull-down drains the top plate
* until the top pmos is off, and that charge must not come from the input at the sampling
* instant. SBD is SB two gates later: the bottom plate is grounded again only once G is down.
.subckt dawlatch_inboot VDD VSS VIN SB S SN SBD G
xcb bt bb cap_cmim w=8.165u l=8.165u $ 100 fF against 30 fF of gate, wiring and its own nodes
xmbt bt G VDD bt sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbb bb SBD mb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbc mb SN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbp VIN SB bq VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u $ high inputs
xmbq bq SN bb VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xmbi VIN G bb VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low and middle inputs, where the pmos is weak
xmg G gp bt bt sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgu gp S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgn gp S bb VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmgm gp G bb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpc G VDD m VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode: Vds within VDD
xmpd m SB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the sampling edge
.ends dawlatch_inboot

* tap bootstrap: G = T + 0.8 VDD while S (RST) is high, 0 while SB is high. The bottom plate
* is grounded only while X is high, which starts once G is down, so that the tap is never
* shorted to ground through the bottom-plate switches.
.subckt dawlatch_tapboot VDD VSS T S SB X G
xcb bt bb cap_cmim w=8.95u l=8.95u $ 120 fF: the gate, its wiring and the switch take about 25 fF
xmbt bt G VDD bt sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbb bb X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbi T G bb VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmbp T SB bb VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ start above 0.6 V; 3 um lifts the bottom plate within 150 ps at ss
xmg G gp bt bt sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um: off asleep with VDD across it
xmgu gp S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgn gp S bb VSS sg13_lv_nmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ l 0.15: off asleep
xmgm gp G bb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpc G VDD m VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode: Vds within VDD
xmpd m SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dawlatch_tapboot

* CP, CN hold VREFP - T through RST, then carry the input onto XP, XN, the comparator gates:
* XP - XN = g ((VINP - VINN) - (TP - TN)). AP, AN float after sampling on their hold capacitors.
.subckt dawlatch_sampler VDD VSS VINP VINN TP TN VREFP RST RSTB TRKB TRKS TRKSB TRKG TRKBD XP XN

* 80 fF: kT/C 0.23 mV, and the reset settles within the 0.55 ns that the tap switches get at
* ss; top plate on the comparator side
xcp XP AP cap_cmim w=7.305u l=7.305u
xcn XN AN cap_cmim w=7.305u l=7.305u
* 25 fF hold: AP keeps the sample while the pair draws its channel charge, so XP, XN see about
* 20 fF in series instead of the 5 fF of the switch junctions
xhp AP VSS cap_cmim w=4.08u l=4.08u
xhn AN VSS cap_cmim w=4.08u l=4.08u

* XP, XN reset to VREFP; released before the taps, so the tap switches' charge is lost.
* 12 um: in series with the tap switch it settles the stored charge within RST at ss
xmrp XP RSTB VREFP VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
xmrn XN RSTB VREFP VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u

* input switches: 3 um, a tracking time constant near 57 ps at ss on the drawn slice
xmip VINP gip AP VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmin VINN gin AN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbip VDD VSS VINP TRKB TRKS TRKSB TRKBD gip dawlatch_inboot
xbin VDD VSS VINN TRKB TRKS TRKSB TRKBD gin dawlatch_inboot

* tap switches: 105 fF moved through up to 0.6 V within RST, time constant near 140 ps at ss
* with the reset pmos
xmtp TP gtp AP VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.275p ad=1.275p ps=8.52u pd=8.52u
xmtn TN gtn AN VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.275p ad=1.275p ps=8.52u pd=8.52u
xbtp VDD VSS TP RST RSTB TRKG gtp dawlatch_tapboot
xbtn VDD VSS TN RST RSTB TRKG gtn dawlatch_tapboot
.ends dawlatch_sampler
