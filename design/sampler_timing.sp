sampler timing: clkgen, eight phasebufs, seven samplers; phase delays and non-overlap at slice k = 0
* run at tt, ss_cold, ss_hot, ff_hot: python3 design/sim.py design/sampler_timing.sp --corner ss_cold
* edges at the slice: S lines at VDD/2; bootstrapped gates at 1.05 V (0.45 V above the 0.6 V tap T4)
* falling CLKG edge at 10 ns, rising at 12 ns, next sampling near 14.2 ns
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
vsp sp 0 pwl(0 0 0.5n 0.3500 3.95n 0.3500 4.00n 0.8500 7.95n 0.8500 8.00n 0.3500 11.95n 0.3500 12.00n 0.8500)
rsp sp VINP 50
vsn sn 0 pwl(0 0 0.5n 0.8500 3.95n 0.8500 4.00n 0.3500 7.95n 0.3500 8.00n 0.8500 11.95n 0.8500 12.00n 0.3500)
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
save v(CLKG) v(VDD) v(VINP) v(T4) v(s1e3) v(s1eb3) v(s13) v(s1b3) v(s23) v(s2b3) v(sc3) v(scb3) v(xs3.grp) v(xs3.gj) v(xs3.gip) v(xs3.tip) v(xs3.trp) v(xs3.j)
tran 2p 16n
let vh = 0.5*v(VDD)[length(v(VDD))-1]
let vdd_v = v(VDD)[length(v(VDD))-1]
* falling CLKG edge
meas tran tcf when v(CLKG)=$&vh fall=1 td=9.8n
meas tran t_s1eb when v(s1eb3)=$&vh rise=1 td=9.8n
meas tran t_s1e when v(s1e3)=$&vh fall=1 td=9.8n
meas tran t_s1 when v(s13)=$&vh fall=1 td=9.8n
meas tran t_s1b when v(s1b3)=$&vh rise=1 td=9.8n
meas tran t_goff when v(xs3.grp)=1.05 fall=1 td=9.8n
meas tran t_s2 when v(s23)=$&vh rise=1 td=9.8n
meas tran t_s2b when v(s2b3)=$&vh fall=1 td=9.8n
meas tran t_gjon when v(xs3.gj)=1.05 rise=1 td=9.8n
meas tran t_sc when v(sc3)=$&vh rise=1 td=9.8n
meas tran t_scb when v(scb3)=$&vh fall=1 td=9.8n
meas tran tcr when v(CLKG)=$&vh rise=1 td=11.8n
meas tran r_s2 when v(s23)=$&vh fall=1 td=11.8n
meas tran r_s2b when v(s2b3)=$&vh rise=1 td=11.8n
meas tran r_gjoff when v(xs3.gj)=1.05 fall=1 td=11.8n
meas tran r_sc when v(sc3)=$&vh fall=1 td=11.8n
meas tran r_s1eb when v(s1eb3)=$&vh fall=1 td=11.8n
meas tran r_s1e when v(s1e3)=$&vh rise=1 td=11.8n
meas tran r_s1 when v(s13)=$&vh rise=1 td=11.8n
meas tran r_s1b when v(s1b3)=$&vh fall=1 td=11.8n
meas tran r_gon when v(xs3.grp)=1.05 rise=1 td=11.8n
meas tran t_next when v(s1eb3)=$&vh rise=1 td=13.8n
* figures in ps
let clk_to_ph1e = (t_s1eb-tcf)*1e12
let ph1e_to_cmp = (t_sc-t_s1eb)*1e12
let ph1e_to_ph1_off = (t_goff-t_s1eb)*1e12
let gap_s1_s2 = (t_s2-t_s1)*1e12
let gap_s1b_s2b = (t_s2b-t_s1b)*1e12
let gap_gates_fall = (t_gjon-t_goff)*1e12
let gap_s2_s1e = (r_s1eb-r_s2)*1e12
let gap_s2_s1 = (r_s1-r_s2)*1e12
let gap_gates_rise = (r_gon-r_gjoff)*1e12
let cmp_before_ph1e = (r_s1eb-r_sc)*1e12
let track = (t_next-r_gon)*1e12
let skew_s1e = (t_s1eb-t_s1e)*1e12
let skew_s1 = (t_s1b-t_s1)*1e12
let skew_s2 = (t_s2b-t_s2)*1e12
let skew_sc = (t_scb-t_sc)*1e12
* bootstrapped gate overdrive: G minus the lower terminal, peak over two cycles and settled in track
let st_in = v(xs3.gip) - (v(VINP)+v(xs3.tip)-abs(v(VINP)-v(xs3.tip)))/2
let st_tap = v(xs3.grp) - (v(T4)+v(xs3.trp)-abs(v(T4)-v(xs3.trp)))/2
let st_join = v(xs3.gj) - (v(xs3.j)+v(xs3.tip)-abs(v(xs3.j)-v(xs3.tip)))/2
meas tran pk_in max st_in from=8n to=16n
meas tran pk_tap max st_tap from=8n to=16n
meas tran pk_join max st_join from=8n to=16n
meas tran ss_in find st_in at=9.9n
meas tran ss_join find st_join at=11.9n
print vdd_v clk_to_ph1e ph1e_to_cmp ph1e_to_ph1_off gap_s1_s2 gap_s1b_s2b gap_gates_fall
print gap_s2_s1e gap_s2_s1 gap_gates_rise cmp_before_ph1e track
print skew_s1e skew_s1 skew_s2 skew_sc
print pk_in pk_tap pk_join ss_in ss_join
.endc
.end
