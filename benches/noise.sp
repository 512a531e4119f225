noise: comparator input noise referred to VINP - VINN, an estimate from .noise
.include cells/dawlatch_comparator.spice

* ngspice has no periodic noise, and its devices are silent in transient. The first stage is
* therefore frozen mid-integration: a dc sweep finds the clock level at which the tail conducts
* and the reset pmos holds the integrating nodes at 0.7 vdd. Its input noise, load noise included,
* is integrated up to the integrate-and-dump bandwidth of a 150 ps integration (3.33 GHz).
* The bottom-plate kT/C of both plates is added, and the sum is divided
* by the charge-sharing gain ci / (2 ci + cp).
* ci: each sampling capacitor; cp: comparator input and wiring on each bottom plate
.param ci=100f cp=60f

VDD vdd 0 {vdd}
VXP xp 0 dc 0.85 ac 1
VXN xn 0 dc 0.85
VSC sc 0 0.6
VSCB scb 0 0
XCMP vdd 0 xp xn sc scb outp outn dawlatch_comparator
BKTC ktc 0 V = sqrt(2 * 1.380649e-23 * (temper + 273.15) / (2 * {ci} + {cp}))
BGAIN gain 0 V = {ci} / (2 * {ci} + {cp})

.control
dc vsc 0.3 1.32 2m
let mid = (v(xcmp.dp) + v(xcmp.dn)) / 2
let target = 0.7 * v(vdd)[0]
meas dc frozen when mid = target fall = 1
alter vsc dc = $&frozen
op
let mid = (v(xcmp.dp) + v(xcmp.dn)) / 2
let ktc = v(ktc)
let g = v(gain)
noise v(xcmp.dp, xcmp.dn) vxp dec 20 1k 3.33g
let vn = sqrt(inoise_total^2 + op1.ktc^2) / op1.g * 1000
let cmp_uv = inoise_total * 1e6
let ktc_uv = op1.ktc * 1e6
echo "integrating_node_v = $&op1.mid"
echo "comparator_input_uv = $&cmp_uv"
echo "ktc_uv = $&ktc_uv"
echo "vn_rms_mv = $&vn"
.endc
.end
