comparator and latch in the slice's input context: delay, energy, common-mode fall, gain
.include cells/dawlatch_comparator.spice
.include cells/dawlatch_srlatch.spice
.include design/comparator_fixture.sp

* differential input on AP - AN, one a 4 ns cycle: -big, +od, +od, +big, -od, -od, +big;
* PD clears the latch after the last
.param od=2m big=0.2
.param d0={-big} d1={od} d2={od} d3={big} d4={-od} d5={-od} d6={big}

* supplies: comparator and latch counted, sc driver apart, bench not
vdc vddc 0 {vdd}
vdl vddl 0 {vdd}
vds vdds 0 {vdd}
vbench vbench 0 {vdd}
vref vrefp 0 {vrefp}

* cycle k at 4 ns k: xp reset 0.1 to 1.5 ns, ap set from 0.1 ns (input from 1.6 ns) until
* clkg falls near 1.95 ns, the sampling instant; sc rises one nor delay later, high until 3.9 ns
vswx swx 0 pulse(0 1 0.1n 20p 20p 1.38n 4n)
vswa swa 0 pulse(0 1 0.1n 20p 20p 2.1n 4n)
vck ck 0 pulse(0 {vdd} 1.93n 30p 30p 1.92n 4n)
xick clkg ck vbench 0 sg13g2_inv_2
xclk vdds 0 clkg sc scb dawlatch_cmp_clock
vinp sp 0 pwl(0 {vcm} 0.2n {vcm} 1.6n {vcm} 1.65n {vcm+d0/2} 4.15n {vcm+d0/2} 4.2n {vcm}
+ 5.6n {vcm} 5.65n {vcm+d1/2} 8.15n {vcm+d1/2} 8.2n {vcm} 9.6n {vcm} 9.65n {vcm+d2/2} 12.15n {vcm+d2/2}
+ 12.2n {vcm} 13.6n {vcm} 13.65n {vcm+d3/2} 16.15n {vcm+d3/2} 16.2n {vcm} 17.6n {vcm}
+ 17.65n {vcm+d4/2} 20.15n {vcm+d4/2} 20.2n {vcm} 21.6n {vcm} 21.65n {vcm+d5/2} 24.15n {vcm+d5/2}
+ 24.2n {vcm} 25.6n {vcm} 25.65n {vcm+d6/2})
vinn sn 0 pwl(0 {vcm} 0.2n {vcm} 1.6n {vcm} 1.65n {vcm-d0/2} 4.15n {vcm-d0/2} 4.2n {vcm}
+ 5.6n {vcm} 5.65n {vcm-d1/2} 8.15n {vcm-d1/2} 8.2n {vcm} 9.6n {vcm} 9.65n {vcm-d2/2} 12.15n {vcm-d2/2}
+ 12.2n {vcm} 13.6n {vcm} 13.65n {vcm-d3/2} 16.15n {vcm-d3/2} 16.2n {vcm} 17.6n {vcm}
+ 17.65n {vcm-d4/2} 20.15n {vcm-d4/2} 20.2n {vcm} 21.6n {vcm} 21.65n {vcm-d5/2} 24.15n {vcm-d5/2}
+ 24.2n {vcm} 25.6n {vcm} 25.65n {vcm-d6/2})
xfix vbench 0 vrefp xp xn ap an sp sn swx swa clkg dawlatch_cmp_fixture

* latch cleared at start and again at 28.2 ns, while Q is high and the comparator resets
vpd pdi 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 28.2n 0 28.25n {vdd})
rpd pdi pd 1k

x1 vddc 0 xp xn sc scb outp outn dawlatch_comparator
x2 vddl 0 outp outn pd q qb dawlatch_srlatch
xwop outp 0 cparasitic c=2f
xwon outn 0 cparasitic c=2f

* therm load
xinv invy q vbench 0 sg13g2_inv_1
xbuf bufx q vbench 0 sg13g2_buf_2
xwq q 0 cparasitic c=10f

.control
op
let ileak = -(i(vdc) + i(vdl))*1e9
set ileakv = $&ileak
save v(sc) v(clkg) v(q) v(qb) v(outp) v(outn) v(xp) v(xn) v(ap) v(an) v(vbench) i(vdc) i(vdl) i(vds)
tran 5p 29n
let half = v(vbench)[0]/2
let vsup = v(vbench)[0]
let cm = (v(xp) + v(xn))/2
let dx = v(xp) - v(xn)
let da = v(ap) - v(an)

* sentinels, since a failed meas keeps its old value
let tsc1 = -1
let tq1 = -1
let to1 = -1
let tsc4 = -1
let tq4 = -1
let to4 = -1
let tqb4 = -1
meas tran tsc1 when v(sc)=$&half rise=2
meas tran to1 when v(outp)=$&half rise=1
meas tran tq1 when v(q)=$&half rise=1
meas tran tsc4 when v(sc)=$&half rise=5
meas tran to4 when v(outn)=$&half rise=2
meas tran tq4 when v(q)=$&half fall=1
meas tran tsc0 when v(sc)=$&half rise=1
* the sampling instant: clkg through the bench switch's 0.55 V threshold
meas tran tck0 when v(clkg)=0.55 fall=1

* q must hold through the same-sign and far-side decisions
meas tran qmax0 max v(q) from=1n to=5.9n
meas tran qmin2 min v(q) from=9.9n to=17.9n
meas tran qmax5 max v(q) from=21.9n to=24n
meas tran qmin6 min v(q) from=26.9n to=28.2n
meas tran qpd find v(q) at=29n
meas tran qbpd find v(qb) at=29n
let qbh = 0.9*vsup
meas tran tqb4 when v(qb)=$&qbh rise=1

* supply charge over cycle 1 (latch flips) and cycle 2 (latch holds)
meas tran qc1 integ i(vdc) from=4n to=8n
meas tran ql1 integ i(vdl) from=4n to=8n
meas tran qc2 integ i(vdc) from=8n to=12n
meas tran ql2 integ i(vdl) from=8n to=12n
meas tran qs1 integ i(vds) from=4n to=8n
meas tran ihold avg i(vdc) from=7.5n to=7.85n
meas tran ireset avg i(vdc) from=9.6n to=9.9n

* inputs of decision 1: before sc (the sampling instant), 50 ps after sc, at the decision
meas tran tck1 when v(clkg)=0.55 fall=2
meas tran da1 find da at=$&tck1
meas tran dxs find dx at=$&tck1
meas tran cms find cm at=$&tck1
let t50 = tsc1 + 50p
meas tran dx50 find dx at=$&t50
meas tran cmd find cm at=$&to1
meas tran cmmin min cm from=$&tck1 to=7.9n
meas tran cme find cm at=7.88n

let ok = 1
if tsc1 < 0
  let ok = 0
end
if to1 < tsc1
  let ok = 0
end
if tq1 < to1
  let ok = 0
end
if tq1 > tsc1 + 1.9n
  let ok = 0
end
if tsc4 < 0
  let ok = 0
end
if to4 < tsc4
  let ok = 0
end
if tq4 < to4
  let ok = 0
end
if tq4 > tsc4 + 1.9n
  let ok = 0
end
let glitch = qmax0
if vsup - qmin2 > glitch
  let glitch = vsup - qmin2
end
if qmax5 > glitch
  let glitch = qmax5
end
if vsup - qmin6 > glitch
  let glitch = vsup - qmin6
end
if qpd > 0.1
  let ok = 0
end
if qbpd < 0.9*vsup
  let ok = 0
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
let ec1 = -qc1*vsup*1e15
let el1 = -ql1*vsup*1e15
let ec2 = -qc2*vsup*1e15
let el2 = -ql2*vsup*1e15
let es1 = -qs1*vsup*1e15
let et1 = ec1 + el1
let irn = -ireset*1e9
let ihn = -ihold*1e9
let tsamp = (tsc0 - tck0)*1e12
let g0 = dxs/da1
let g50 = dx50/da1
let cfd = (cms - cmd)*1000
let cfm = (cms - cmmin)*1000
let cfe = (cms - cme)*1000
echo "t_sc_to_out_pos_ps = $&tcp t_sc_to_q_pos_ps = $&tdp"
echo "t_sc_to_out_neg_ps = $&tcn t_sc_to_q_neg_ps = $&tdn"
let gmv = glitch*1000
let qpdm = qpd*1000
let tqbh = (tqb4 - tq4)*1e12
echo "q_glitch_mv = $&gmv q_after_pd_mv = $&qpdm qb_high_after_clear_ps = $&tqbh"
echo "energy_flip_fj = $&et1 e_cmp_flip = $&ec1 e_latch_flip = $&el1 e_sc_driver = $&es1"
echo "e_cmp_hold_fj = $&ec2 e_latch_hold_fj = $&el2"
echo "i_leak_reset_na = $ileakv i_end_of_reset_na = $&irn i_hold_na = $&ihn"
echo "sc_after_sampling_ps = $&tsamp"
echo "cm_before_sc_v = $&cms cm_fall_at_decision_mv = $&cfd cm_fall_max_mv = $&cfm cm_fall_end_mv = $&cfe"
echo "gain_before_sc = $&g0 gain_sc_50ps = $&g50"
.endc
.end
