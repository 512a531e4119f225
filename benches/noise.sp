dawlatch comparator input noise, referred to VINP - VINN
.include cells/dawlatch_comparator.spice

* gain from AP - AN at the sampling instant to the comparator gates during the decision:
* 10 mV on one input device's threshold moves the trip point by 11.6 to 11.9 mV at all four
* corners (design/comparator_offset.sp), so 0.85; the sampler's own gain from VINP - VINN
* to AP - AN is 1
.param gain=0.85

* ngspice has no periodic noise, so the clocked comparator is estimated from .noise: the
* first stage is held at mid-integration (tail on, DP = DN = 0.8 vdd, latch tail off) and its
* input noise is integrated to 1/(2 tint), tint the measured time from SC rising to DP at 0.6 vdd.
.csparam gainc={gain}
.option sparse

vdd vdd 0 {vdd}
vsc sci 0 dc {vdd} pwl(0 0 1n 0 1.03n {vdd})
rsc sci sc 500
vscb scb 0 dc {vdd}
vcm xcm 0 dc {vrefp}
vin xp xcm dc 0 ac 1
x1 vdd 0 xp xcm sc scb outp outn dawlatch_comparator

* integrating nodes held by noiseless inductors, open while tint is measured;
* they reach the internal nodes by their flattened names
vbias bias 0 dc 0
lp bias bp 1
ln bias bn 1
rp bp x1.dp 1e12
rn bn x1.dn 1e12

.control
save v(sc) v(x1.dp) v(x1.dn) v(vdd)
tran 2p 1.6n
let vsup = v(vdd)[0]
let half = vsup/2
let vend = 0.6*vsup
let tsc = -1
let tend = -1
meas tran tsc when v(sc)=$&half rise=1
meas tran tend when v(x1.dp)=$&vend fall=1
let tint = tend - tsc
if tsc > 0
  if tint > 10p
    let fbw = 1/(2*tint)
    let vb = 0.8*vsup
    alter rp = 1
    alter rn = 1
    alter vbias dc = $&vb
    delete all
    noise v(x1.dp,x1.dn) vin dec 20 100k $&fbw
    setplot noise2
    let vn = inoise_total/gainc*1000
    echo "vn_rms_mv = $&vn"
  end
end
.endc
.end
