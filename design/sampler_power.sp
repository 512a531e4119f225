sampler power: clkgen, eight phasebufs and seven samplers, tt, 250 MHz
* run: python3 design/sim.py design/sampler_power.sp --corner tt
* input: ten samples of the full-scale sine, 7 cycles in 64 samples
* power: mean of V*I over cycles 2 to 10 (whole cycles) of the three VDD sources
* (clkgen, eight phasebufs, seven samplers: all at VDD, split only to count them); VREFP beside it
.include cells/dawlatch_clkgen.spice
.include cells/dawlatch_phasebuf.spice
.include cells/dawlatch_sampler.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from 0 V so that the operating point is all-zero and the bootstraps start clean
vdd VDD 0 pwl(0 0 0.5n {vdd})
vddcg VDDCG 0 pwl(0 0 0.5n {vdd})
vddpb VDDPB 0 pwl(0 0 0.5n {vdd})
vddsa VDDSA 0 pwl(0 0 0.5n {vdd})
vss VSS 0 0
vbench vbench 0 pwl(0 0 0.5n {vdd})
vref vrefs 0 pwl(0 0 0.5n {vrefp})
rref vrefs VREFP 10
vcm vcm 0 pwl(0 0 0.5n {vcm})

* CLKG from a bench inverter on vbench, fed by a 50 ps pulse, 250 MHz, 50% duty (CLKG high = track)
vclk ck 0 pulse(0 {vdd} 2.0n 50p 50p 1.95n 4.0n)
xbinv CLKG ck vbench VSS sg13g2_inv_2
xcg VDDCG VSS CLKG PH1E PH1 PH2 CMP dawlatch_clkgen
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
xp0 VDDPB VSS PH1E PH1 PH2 CMP s1e0 s1eb0 s10 s1b0 s20 s2b0 sc0 scb0 dawlatch_phasebuf
xs0 VDDSA VSS VINP VINN T1 T7 VREFP s1e0 s1eb0 s10 s1b0 s20 s2b0 xp0 xn0 dawlatch_sampler
xcp0 xp0 VSS cparasitic c=8f
xcn0 xn0 VSS cparasitic c=8f
xcsc0 sc0 VSS cparasitic c=10f
xcscb0 scb0 VSS cparasitic c=10f
xp1 VDDPB VSS PH1E PH1 PH2 CMP s1e1 s1eb1 s11 s1b1 s21 s2b1 sc1 scb1 dawlatch_phasebuf
xs1 VDDSA VSS VINP VINN T2 T6 VREFP s1e1 s1eb1 s11 s1b1 s21 s2b1 xp1 xn1 dawlatch_sampler
xcp1 xp1 VSS cparasitic c=8f
xcn1 xn1 VSS cparasitic c=8f
xcsc1 sc1 VSS cparasitic c=10f
xcscb1 scb1 VSS cparasitic c=10f
xp2 VDDPB VSS PH1E PH1 PH2 CMP s1e2 s1eb2 s12 s1b2 s22 s2b2 sc2 scb2 dawlatch_phasebuf
xs2 VDDSA VSS VINP VINN T3 T5 VREFP s1e2 s1eb2 s12 s1b2 s22 s2b2 xp2 xn2 dawlatch_sampler
xcp2 xp2 VSS cparasitic c=8f
xcn2 xn2 VSS cparasitic c=8f
xcsc2 sc2 VSS cparasitic c=10f
xcscb2 scb2 VSS cparasitic c=10f
xp3 VDDPB VSS PH1E PH1 PH2 CMP s1e3 s1eb3 s13 s1b3 s23 s2b3 sc3 scb3 dawlatch_phasebuf
xs3 VDDSA VSS VINP VINN T4 T4 VREFP s1e3 s1eb3 s13 s1b3 s23 s2b3 xp3 xn3 dawlatch_sampler
xcp3 xp3 VSS cparasitic c=8f
xcn3 xn3 VSS cparasitic c=8f
xcsc3 sc3 VSS cparasitic c=10f
xcscb3 scb3 VSS cparasitic c=10f
xp4 VDDPB VSS PH1E PH1 PH2 CMP s1e4 s1eb4 s14 s1b4 s24 s2b4 sc4 scb4 dawlatch_phasebuf
xs4 VDDSA VSS VINP VINN T5 T3 VREFP s1e4 s1eb4 s14 s1b4 s24 s2b4 xp4 xn4 dawlatch_sampler
xcp4 xp4 VSS cparasitic c=8f
xcn4 xn4 VSS cparasitic c=8f
xcsc4 sc4 VSS cparasitic c=10f
xcscb4 scb4 VSS cparasitic c=10f
xp5 VDDPB VSS PH1E PH1 PH2 CMP s1e5 s1eb5 s15 s1b5 s25 s2b5 sc5 scb5 dawlatch_phasebuf
xs5 VDDSA VSS VINP VINN T6 T2 VREFP s1e5 s1eb5 s15 s1b5 s25 s2b5 xp5 xn5 dawlatch_sampler
xcp5 xp5 VSS cparasitic c=8f
xcn5 xn5 VSS cparasitic c=8f
xcsc5 sc5 VSS cparasitic c=10f
xcscb5 scb5 VSS cparasitic c=10f
xp6 VDDPB VSS PH1E PH1 PH2 CMP s1e6 s1eb6 s16 s1b6 s26 s2b6 sc6 scb6 dawlatch_phasebuf
xs6 VDDSA VSS VINP VINN T7 T1 VREFP s1e6 s1eb6 s16 s1b6 s26 s2b6 xp6 xn6 dawlatch_sampler
xcp6 xp6 VSS cparasitic c=8f
xcn6 xn6 VSS cparasitic c=8f
xcsc6 sc6 VSS cparasitic c=10f
xcscb6 scb6 VSS cparasitic c=10f

* MDAC port phasebuf, loaded like one slice's switch gates
xpm VDDPB VSS PH1E PH1 PH2 CMP m1e m1eb m1 m1b m2 m2b mc mcb dawlatch_phasebuf
xlm1e m1e VSS cparasitic c=2f
xlm1eb m1eb VSS cparasitic c=30f
xlm1 m1 VSS cparasitic c=8f
xlm1b m1b VSS cparasitic c=8f
xlm2 m2 VSS cparasitic c=5f
xlm2b m2b VSS cparasitic c=5f
xlmc mc VSS cparasitic c=10f
xlmcb mcb VSS cparasitic c=10f

* input: 50 ohm per side, MDAC load eight 125 fF cap_cmim to VCM per side; value changes at the rising CLK edge
vsp sp 0 pwl(0 0 0.5n 0.6000 3.95n 0.6000 4.00n 0.7586 7.95n 0.7586 8.00n 0.8452 11.95n 0.8452 12.00n 0.8205 15.95n 0.8205 16.00n 0.6957 19.95n 0.6957 20.00n 0.5274 23.95n 0.5274 24.00n 0.3921 27.95n 0.3921 28.00n 0.3512 31.95n 0.3512 32.00n 0.4232 35.95n 0.4232 36.00n 0.5755)
rsp sp VINP 50
vsn sn 0 pwl(0 0 0.5n 0.6000 3.95n 0.6000 4.00n 0.4414 7.95n 0.4414 8.00n 0.3548 11.95n 0.3548 12.00n 0.3795 15.95n 0.3795 16.00n 0.5043 19.95n 0.5043 20.00n 0.6726 23.95n 0.6726 24.00n 0.8079 27.95n 0.8079 28.00n 0.8488 31.95n 0.8488 32.00n 0.7768 35.95n 0.7768 36.00n 0.6245)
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
save v(VDDCG) i(vddcg) v(VDDPB) i(vddpb) v(VDDSA) i(vddsa) v(VREFP) i(vref)
tran 5p 40n
let pcg = -v(VDDCG)*i(vddcg)
let ppb = -v(VDDPB)*i(vddpb)
let psa = -v(VDDSA)*i(vddsa)
let pr = -v(VREFP)*i(vref)
meas tran p_cg avg pcg from=4n to=40n
meas tran p_pb avg ppb from=4n to=40n
meas tran p_sa avg psa from=4n to=40n
meas tran p_ref avg pr from=4n to=40n
let p_vdd_mw = 1e3*(p_cg+p_pb+p_sa)
let p_clkgen_mw = 1e3*p_cg
let p_phasebuf_mw = 1e3*p_pb
let p_sampler_mw = 1e3*p_sa
let p_ref_mw = 1e3*p_ref
print p_vdd_mw p_clkgen_mw p_phasebuf_mw p_sampler_mw p_ref_mw
.endc
.end
