sampler residue: track settling after a far-side sample, ss_cold, and charge-sharing gain
* run: python3 design/sim.py design/sampler_residue.sp --corner ss_cold
* cycle 2: input 0 after -FS (k = 0 slice, mid-rail memory); cycle 4: +FS after -FS (k = 0, full-scale step);
* cycle 6: +0.375 V after -FS (k = +3 slice at its trip point)
* residue: sampled (VINP - VINN) - (TP - TN) minus the source value, input referred, at the
* sampling instant (S1EB rising through 10% of VDD); per-capacitor errors beside it
* g: (XP - XN) 1.5 ns after sampling over VINP - VINN, cycle 4 (k = 0, taps equal); xcm: XP, XN mean then
.include cells/dawlatch_clkgen.spice
.include cells/dawlatch_phasebuf.spice
.include cells/dawlatch_sampler.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from 0 V so that the operating point is all-zero and the bootstraps start clean
vdd VDD 0 pwl(0 0 0.5n {vdd})
vss VSS 0 0
vbench vbench 0 pwl(0 0 0.5n {vdd})
vref vrefs 0 pwl(0 0 0.5n {vrefp})
rref vrefs VREFP 10
vcm vcm 0 pwl(0 0 0.5n {vcm})

* CLKG from a bench inverter on vbench, fed by a 50 ps pulse, 250 MHz, 50% duty (CLKG high = track)
vclk ck 0 pulse(0 {vdd} 2.0n 50p 50p 1.95n 4.0n)
xbinv CLKG ck vbench VSS sg13g2_inv_2
xcg VDD VSS CLKG PH1E PH1 PH2 CMP dawlatch_clkgen
xwPH1E PH1E VSS cparasitic c=20f
xwPH1 PH1 VSS cparasitic c=20f
xwPH2 PH2 VSS cparasitic c=20f
xwCMP CMP VSS cparasitic c=20f

* ladder taps: 250 ohm and 1 pF each, T(i) = 0.35 + 62.5 mV i
vt1 t1s 0 pwl(0 0 0.5n 0.4125)
rt1 t1s T1 250
xct1 T1 VSS cap_cmim w=25.82u l=25.82u
vt2 t2s 0 pwl(0 0 0.5n 0.4750)
rt2 t2s T2 250
xct2 T2 VSS cap_cmim w=25.82u l=25.82u
vt3 t3s 0 pwl(0 0 0.5n 0.5375)
rt3 t3s T3 250
xct3 T3 VSS cap_cmim w=25.82u l=25.82u
vt4 t4s 0 pwl(0 0 0.5n 0.6000)
rt4 t4s T4 250
xct4 T4 VSS cap_cmim w=25.82u l=25.82u
vt5 t5s 0 pwl(0 0 0.5n 0.6625)
rt5 t5s T5 250
xct5 T5 VSS cap_cmim w=25.82u l=25.82u
vt6 t6s 0 pwl(0 0 0.5n 0.7250)
rt6 t6s T6 250
xct6 T6 VSS cap_cmim w=25.82u l=25.82u
vt7 t7s 0 pwl(0 0 0.5n 0.7875)
rt7 t7s T7 250
xct7 T7 VSS cap_cmim w=25.82u l=25.82u

* seven slices k = -3..3 (instance n = k + 3): TP = T(4+k), TN = T(4-k); comparator stand-ins 8 fF, 10 fF
xp0 VDD VSS PH1E PH1 PH2 CMP s1e0 s1eb0 s10 s1b0 s20 s2b0 sc0 scb0 dawlatch_phasebuf
xs0 VDD VSS VINP VINN T1 T7 VREFP s1e0 s1eb0 s10 s1b0 s20 s2b0 xp0 xn0 dawlatch_sampler
xcp0 xp0 VSS cparasitic c=8f
xcn0 xn0 VSS cparasitic c=8f
xcsc0 sc0 VSS cparasitic c=10f
xcscb0 scb0 VSS cparasitic c=10f
xp1 VDD VSS PH1E PH1 PH2 CMP s1e1 s1eb1 s11 s1b1 s21 s2b1 sc1 scb1 dawlatch_phasebuf
xs1 VDD VSS VINP VINN T2 T6 VREFP s1e1 s1eb1 s11 s1b1 s21 s2b1 xp1 xn1 dawlatch_sampler
xcp1 xp1 VSS cparasitic c=8f
xcn1 xn1 VSS cparasitic c=8f
xcsc1 sc1 VSS cparasitic c=10f
xcscb1 scb1 VSS cparasitic c=10f
xp2 VDD VSS PH1E PH1 PH2 CMP s1e2 s1eb2 s12 s1b2 s22 s2b2 sc2 scb2 dawlatch_phasebuf
xs2 VDD VSS VINP VINN T3 T5 VREFP s1e2 s1eb2 s12 s1b2 s22 s2b2 xp2 xn2 dawlatch_sampler
xcp2 xp2 VSS cparasitic c=8f
xcn2 xn2 VSS cparasitic c=8f
xcsc2 sc2 VSS cparasitic c=10f
xcscb2 scb2 VSS cparasitic c=10f
xp3 VDD VSS PH1E PH1 PH2 CMP s1e3 s1eb3 s13 s1b3 s23 s2b3 sc3 scb3 dawlatch_phasebuf
xs3 VDD VSS VINP VINN T4 T4 VREFP s1e3 s1eb3 s13 s1b3 s23 s2b3 xp3 xn3 dawlatch_sampler
xcp3 xp3 VSS cparasitic c=8f
xcn3 xn3 VSS cparasitic c=8f
xcsc3 sc3 VSS cparasitic c=10f
xcscb3 scb3 VSS cparasitic c=10f
xp4 VDD VSS PH1E PH1 PH2 CMP s1e4 s1eb4 s14 s1b4 s24 s2b4 sc4 scb4 dawlatch_phasebuf
xs4 VDD VSS VINP VINN T5 T3 VREFP s1e4 s1eb4 s14 s1b4 s24 s2b4 xp4 xn4 dawlatch_sampler
xcp4 xp4 VSS cparasitic c=8f
xcn4 xn4 VSS cparasitic c=8f
xcsc4 sc4 VSS cparasitic c=10f
xcscb4 scb4 VSS cparasitic c=10f
xp5 VDD VSS PH1E PH1 PH2 CMP s1e5 s1eb5 s15 s1b5 s25 s2b5 sc5 scb5 dawlatch_phasebuf
xs5 VDD VSS VINP VINN T6 T2 VREFP s1e5 s1eb5 s15 s1b5 s25 s2b5 xp5 xn5 dawlatch_sampler
xcp5 xp5 VSS cparasitic c=8f
xcn5 xn5 VSS cparasitic c=8f
xcsc5 sc5 VSS cparasitic c=10f
xcscb5 scb5 VSS cparasitic c=10f
xp6 VDD VSS PH1E PH1 PH2 CMP s1e6 s1eb6 s16 s1b6 s26 s2b6 sc6 scb6 dawlatch_phasebuf
xs6 VDD VSS VINP VINN T7 T1 VREFP s1e6 s1eb6 s16 s1b6 s26 s2b6 xp6 xn6 dawlatch_sampler
xcp6 xp6 VSS cparasitic c=8f
xcn6 xn6 VSS cparasitic c=8f
xcsc6 sc6 VSS cparasitic c=10f
xcscb6 scb6 VSS cparasitic c=10f

* MDAC port phasebuf, loaded like one slice's switch gates
xpm VDD VSS PH1E PH1 PH2 CMP m1e m1eb m1 m1b m2 m2b mc mcb dawlatch_phasebuf
xlm1e m1e VSS cparasitic c=2f
xlm1eb m1eb VSS cparasitic c=30f
xlm1 m1 VSS cparasitic c=8f
xlm1b m1b VSS cparasitic c=8f
xlm2 m2 VSS cparasitic c=5f
xlm2b m2b VSS cparasitic c=5f
xlmc mc VSS cparasitic c=10f
xlmcb mcb VSS cparasitic c=10f

* input: 50 ohm per side, MDAC load eight 125 fF cap_cmim to VCM per side; value changes at the rising CLK edge
vsp sp 0 pwl(0 0 0.5n 0.3500 3.95n 0.3500 4.00n 0.3500 7.95n 0.3500 8.00n 0.6000 11.95n 0.6000 12.00n 0.3500 15.95n 0.3500 16.00n 0.8500 19.95n 0.8500 20.00n 0.3500 23.95n 0.3500 24.00n 0.7875)
rsp sp VINP 50
vsn sn 0 pwl(0 0 0.5n 0.8500 3.95n 0.8500 4.00n 0.8500 7.95n 0.8500 8.00n 0.6000 11.95n 0.6000 12.00n 0.8500 15.95n 0.8500 16.00n 0.3500 19.95n 0.3500 20.00n 0.8500 23.95n 0.8500 24.00n 0.4125)
rsn sn VINN 50
xmdvinp0 VINP vcm cap_cmim w=9.129u l=9.129u
xmdvinp1 VINP vcm cap_cmim w=9.129u l=9.129u
xmdvinp2 VINP vcm cap_cmim w=9.129u l=9.129u
xmdvinp3 VINP vcm cap_cmim w=9.129u l=9.129u
xmdvinp4 VINP vcm cap_cmim w=9.129u l=9.129u
xmdvinp5 VINP vcm cap_cmim w=9.129u l=9.129u
xmdvinp6 VINP vcm cap_cmim w=9.129u l=9.129u
xmdvinp7 VINP vcm cap_cmim w=9.129u l=9.129u
xmdvinn0 VINN vcm cap_cmim w=9.129u l=9.129u
xmdvinn1 VINN vcm cap_cmim w=9.129u l=9.129u
xmdvinn2 VINN vcm cap_cmim w=9.129u l=9.129u
xmdvinn3 VINN vcm cap_cmim w=9.129u l=9.129u
xmdvinn4 VINN vcm cap_cmim w=9.129u l=9.129u
xmdvinn5 VINN vcm cap_cmim w=9.129u l=9.129u
xmdvinn6 VINN vcm cap_cmim w=9.129u l=9.129u
xmdvinn7 VINN vcm cap_cmim w=9.129u l=9.129u

.control
save v(VDD) v(VREFP) v(sp) v(sn) v(t1s) v(t4s) v(t7s) v(s1eb3) v(s1eb6) v(xp3) v(xn3) v(xp6) v(xn6) v(xs3.tip) v(xs3.tin) v(xs3.trp) v(xs3.trn) v(xs6.tip) v(xs6.tin) v(xs6.trp) v(xs6.trn)
tran 2p 28n
let v10 = 0.1*v(VDD)[length(v(VDD))-1]
meas tran ts2 when v(s1eb3)=$&v10 rise=1 td=9.7n
let d2 = (v(xs3.tip)-v(xs3.tin)-v(xs3.trp)+v(xs3.trn)+2*v(xp3)-2*v(xn3)) - (v(sp)-v(sn)-v(t4s)+v(t4s))
let eip2 = v(xs3.tip)-v(xn3)-v(sp)+v(VREFP)
let ein2 = v(xs3.tin)-v(xp3)-v(sn)+v(VREFP)
let erp2 = v(xs3.trp)-v(xp3)-v(t4s)+v(VREFP)
let ern2 = v(xs3.trn)-v(xn3)-v(t4s)+v(VREFP)
meas tran d2_v find d2 at=$&ts2
meas tran eip2_v find eip2 at=$&ts2
meas tran ein2_v find ein2 at=$&ts2
meas tran erp2_v find erp2 at=$&ts2
meas tran ern2_v find ern2 at=$&ts2
let tg2 = ts2+1.5e-9
meas tran xp2_j find v(xp3) at=$&tg2
meas tran xn2_j find v(xn3) at=$&tg2
meas tran sp2_v find v(sp) at=$&ts2
meas tran sn2_v find v(sn) at=$&ts2
meas tran ts4 when v(s1eb3)=$&v10 rise=1 td=17.7n
let d4 = (v(xs3.tip)-v(xs3.tin)-v(xs3.trp)+v(xs3.trn)+2*v(xp3)-2*v(xn3)) - (v(sp)-v(sn)-v(t4s)+v(t4s))
let eip4 = v(xs3.tip)-v(xn3)-v(sp)+v(VREFP)
let ein4 = v(xs3.tin)-v(xp3)-v(sn)+v(VREFP)
let erp4 = v(xs3.trp)-v(xp3)-v(t4s)+v(VREFP)
let ern4 = v(xs3.trn)-v(xn3)-v(t4s)+v(VREFP)
meas tran d4_v find d4 at=$&ts4
meas tran eip4_v find eip4 at=$&ts4
meas tran ein4_v find ein4 at=$&ts4
meas tran erp4_v find erp4 at=$&ts4
meas tran ern4_v find ern4 at=$&ts4
let tg4 = ts4+1.5e-9
meas tran xp4_j find v(xp3) at=$&tg4
meas tran xn4_j find v(xn3) at=$&tg4
meas tran sp4_v find v(sp) at=$&ts4
meas tran sn4_v find v(sn) at=$&ts4
meas tran ts6 when v(s1eb6)=$&v10 rise=1 td=25.7n
let d6 = (v(xs6.tip)-v(xs6.tin)-v(xs6.trp)+v(xs6.trn)+2*v(xp6)-2*v(xn6)) - (v(sp)-v(sn)-v(t7s)+v(t1s))
let eip6 = v(xs6.tip)-v(xn6)-v(sp)+v(VREFP)
let ein6 = v(xs6.tin)-v(xp6)-v(sn)+v(VREFP)
let erp6 = v(xs6.trp)-v(xp6)-v(t7s)+v(VREFP)
let ern6 = v(xs6.trn)-v(xn6)-v(t1s)+v(VREFP)
meas tran d6_v find d6 at=$&ts6
meas tran eip6_v find eip6 at=$&ts6
meas tran ein6_v find ein6 at=$&ts6
meas tran erp6_v find erp6 at=$&ts6
meas tran ern6_v find ern6 at=$&ts6
let tg6 = ts6+1.5e-9
meas tran xp6_j find v(xp6) at=$&tg6
meas tran xn6_j find v(xn6) at=$&tg6
meas tran sp6_v find v(sp) at=$&ts6
meas tran sn6_v find v(sn) at=$&ts6
* figures in mV
let res_k0_mid = 1e3*d2_v
let res_k0_fs = 1e3*d4_v
let res_k3_trip = 1e3*d6_v
let g = (xp4_j-xn4_j)/(sp4_v-sn4_v)
let xcm = (xp4_j+xn4_j)/2
let join_k0_mid = 1e3*(xp2_j-xn2_j)
let join_k3_trip = 1e3*(xp6_j-xn6_j)
print res_k0_mid res_k0_fs res_k3_trip
print 1e3*eip2_v 1e3*ein2_v 1e3*erp2_v 1e3*ern2_v
print 1e3*eip4_v 1e3*ein4_v 1e3*erp4_v 1e3*ern4_v
print 1e3*eip6_v 1e3*ein6_v 1e3*erp6_v 1e3*ern6_v
print g xcm join_k0_mid join_k3_trip
.endc
.end
