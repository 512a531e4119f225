comparator and latch decision time, 0.9 mV at the comparator input, both signs
.include cells/dawlatch_comparator.spice
.include cells/dawlatch_srlatch.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param od=0.9m big=0.2
.param cs=250f
.param lo={vrefp-big/2} hi={vrefp+big/2}

* supplies: comparator and latch counted, bench not
vdc vddc 0 {vdd}
vdl vddl 0 {vdd}
vbench vbench 0 {vdd}

* clocks: bench inverters, sc rises at 3 ns + 4 ns n, high 1.5 ns
vpsc psc 0 pulse({vdd} 0 2.975n 50p 50p 1.45n 4n)
vpscb pscb 0 pulse(0 {vdd} 2.975n 50p 50p 1.45n 4n)
xisc sc psc vbench 0 sg13g2_inv_4
xiscb scb pscb vbench 0 sg13g2_inv_4
xwsc sc 0 cparasitic c=2f
xwscb scb 0 cparasitic c=2f

* inputs: 250 fF plates, set through a bench switch during reset, floating while sc is high
* sequence: -big, +od, +od, +big, -od, -od
vsw swc 0 pulse(0 1 0.8n 20p 20p 1.86n 4n)
.model swm sw vt=0.5 vh=0.1 ron=200 roff=1e12
vinp sp 0 pwl(0 {vrefp-big/2} 4.5n {vrefp-big/2} 4.55n {vrefp+od/2} 12.5n {vrefp+od/2} 12.55n {vrefp+big/2}
+ 16.5n {vrefp+big/2} 16.55n {vrefp-od/2})
vinn sn 0 pwl(0 {vrefp+big/2} 4.5n {vrefp+big/2} 4.55n {vrefp-od/2} 12.5n {vrefp-od/2} 12.55n {vrefp-big/2}
+ 16.5n {vrefp-big/2} 16.55n {vrefp+od/2})
s1 sp xp swc 0 swm
s2 sn xn swc 0 swm
cxp xp 0 {cs}
cxn xn 0 {cs}

* latch clear at start
vpd pdi 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpd pdi pd 1k

x1 vddc 0 xp xn sc scb outp outn dawlatch_comparator
x2 vddl 0 outp outn pd q qb dawlatch_srlatch

* therm load
xff ffq 0 q vbench vbench 0 sg13g2_dfrbpq_1
xbuf bufx q vbench 0 sg13g2_buf_2
xwq q 0 cparasitic c=5f

.control
save v(sc) v(q) v(outp) v(outn) v(xp) v(xn) v(vbench) i(vdc) i(vdl)
tran 2p 26.5n
let half = v(vbench)[0]/2
let tsc1 = -1
let tq1 = -1
let tsc4 = -1
let tq4 = -1
meas tran tsc1 when v(sc)=$&half rise=2
meas tran tq1 when v(q)=$&half rise=1
meas tran tsc4 when v(sc)=$&half rise=5
meas tran tq4 when v(q)=$&half fall=1
meas tran qmin2 min v(q) from=10.9n to=14.9n
meas tran qmax5 max v(q) from=22.9n to=26.5n
meas tran qmin3 min v(q) from=14.9n to=18.9n
meas tran qmax0 max v(q) from=1n to=6.9n
meas tran qc integ i(vdc) from=6.9n to=10.9n
meas tran ql integ i(vdl) from=6.9n to=10.9n
meas tran ires avg i(vdc) from=10.4n to=10.9n
meas tran ihold avg i(vdc) from=8.2n to=8.45n
meas tran trsc trig v(sc) val=0.108 rise=2 targ v(sc) val=0.972 rise=2
let tdp = (tq1 - tsc1)*1e12
let tdn = (tq4 - tsc4)*1e12
let ec = -qc*v(vbench)[0]*1e15
let el = -ql*v(vbench)[0]*1e15
let ok = (tsc1 > 0) & (tq1 > tsc1) & (tq1 < tsc1 + 3n) & (tsc4 > 0) & (tq4 > tsc4) & (tq4 < tsc4 + 3n)
echo "decision_ok = $&ok"
echo "t_dec_pos_ps = $&tdp"
echo "t_dec_neg_ps = $&tdn"
echo "q_min_hold_v = $&qmin2 $&qmin3 q_max_hold_v = $&qmax0 $&qmax5"
echo "energy_cmp_fj = $&ec energy_latch_fj = $&el"
echo "i_reset_a = $&ires i_hold_a = $&ihold"
echo "sc_rise_10_90_ps = $&trsc"
.endc
.end
