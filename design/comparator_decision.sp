comparator and latch decision time, 0.9 mV at the comparator input, both signs
.include cells/dawlatch_comparator.spice
.include cells/dawlatch_srlatch.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param od=0.9m big=0.2
.param cs=250f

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
op
let ileak = -i(vdc)*1e9
set ileakv = $&ileak
save v(sc) v(q) v(outp) v(outn) v(xp) v(vbench) i(vdc) i(vdl)
tran 2p 26.5n
let half = v(vbench)[0]/2
let vsup = v(vbench)[0]

* sentinels, since a failed meas keeps its old value
let tsc1 = -1
let tq1 = -1
let to1 = -1
let tsc4 = -1
let tq4 = -1
let to4 = -1
meas tran tsc1 when v(sc)=$&half rise=2
meas tran to1 when v(outp)=$&half rise=1
meas tran tq1 when v(q)=$&half rise=1
meas tran tsc4 when v(sc)=$&half rise=5
meas tran to4 when v(outn)=$&half rise=2
meas tran tq4 when v(q)=$&half fall=1

* q must hold through the same-sign and far-side decisions
meas tran qmax0 max v(q) from=1n to=6.9n
meas tran qmin2 min v(q) from=10.9n to=18.9n
meas tran qmax5 max v(q) from=22.9n to=26.5n

* supply charge over cycle 1, and leakage windows
meas tran qc integ i(vdc) from=6.9n to=10.9n
meas tran ql integ i(vdl) from=6.9n to=10.9n
meas tran ireset avg i(vdc) from=10.5n to=10.9n
meas tran ihold avg i(vdc) from=8.0n to=8.4n
meas tran trsc trig v(sc) val=0.1 rise=2 targ v(sc) val=0.9 rise=2

* kickback on the 250 fF plates over decision 1
meas tran xpa find v(xp) at=6.9n
meas tran xpb find v(xp) at=8.4n

let ok = 1
if tsc1 < 0
  let ok = 0
end
if tq1 < tsc1
  let ok = 0
end
if tq1 > tsc1 + 3n
  let ok = 0
end
if tsc4 < 0
  let ok = 0
end
if tq4 < tsc4
  let ok = 0
end
if tq4 > tsc4 + 3n
  let ok = 0
end
let glitch = qmax0
if vsup - qmin2 > glitch
  let glitch = vsup - qmin2
end
if qmax5 > glitch
  let glitch = qmax5
end
if ok = 1
  echo "decisions = ok"
else
  echo "decisions = failed"
end
let tdp = (tq1 - tsc1)*1e12
let tdn = (tq4 - tsc4)*1e12
let tcp = (to1 - tsc1)*1e12
let tcn = (to4 - tsc4)*1e12
let tlp = tdp - tcp
let tln = tdn - tcn
let ec = -qc*vsup*1e15
let el = -ql*vsup*1e15
let gmv = glitch*1000
let irn = -ireset*1e9
let ihn = -ihold*1e9
let tr = trsc*1e12/0.8
echo "t_dec_pos_ps = $&tdp"
echo "t_dec_neg_ps = $&tdn"
echo "t_cmp_pos_ps = $&tcp t_latch_pos_ps = $&tlp"
echo "t_cmp_neg_ps = $&tcn t_latch_neg_ps = $&tln"
echo "q_glitch_mv = $&gmv"
echo "energy_cmp_fj = $&ec energy_latch_fj = $&el"
echo "i_leak_reset_na = $ileakv i_end_of_reset_na = $&irn i_hold_na = $&ihn"
echo "sc_rise_10_90_ps = $&tr"
let kick = (xpa - xpb)*1000
echo "kick_cm_mv = $&kick"
.endc
.end
