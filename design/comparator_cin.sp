comparator input capacitance at XP: in reset, integrating, and after the first stage has discharged
.include cells/dawlatch_comparator.spice

vdc vddc 0 {vdd}
vbench vbench 0 {vdd}

* clocks: pulses for the transient, dc values for the small-signal points
vpsc psc 0 dc {vdd} pulse({vdd} 0 2.975n 50p 50p 1.45n 4n)
vpscb pscb 0 dc 0 pulse(0 {vdd} 2.975n 50p 50p 1.45n 4n)
xisc sc psc vbench 0 sg13g2_inv_4
xiscb scb pscb vbench 0 sg13g2_inv_4

vxp xp 0 dc {vrefp} ac 1
vxn xn 0 dc {vrefp}

x1 vddc 0 xp xn sc scb outp outn dawlatch_comparator

* bias holders, open during the transient, an ac ground when closed; they reach the
* internal nodes by their flattened names
vbt bt 0 dc 0
vbp bp 0 dc 0
vbn bn 0 dc 0
rt bt x1.tail 1e12
rp bp x1.dp 1e12
rn bn x1.dn 1e12

.control
save v(x1.tail) v(x1.dp) v(x1.dn) v(sc) v(vbench) i(vxp)
tran 5p 8.2n
let vsup = v(vbench)[0]
let vmid = 0.6*vsup
meas tran vtail_reset find v(x1.tail) at=6.95n
set vtr = $&vtail_reset
set vsupv = $&vsup
set vmidv = $&vmid

* reset: sc low, scb high, tail where a reset after a decision leaves it
alter rt = 1
alter rp = 1
alter rn = 1
alter vbt dc = $vtr
alter vbp dc = $vsupv
alter vbn dc = $vsupv
ac lin 1 100meg 100meg
let cres = -imag(i(vxp))/(2*pi*100e6)*1e15
set cresv = $&cres

* integrating: sc high, scb low, both integrating nodes held at 0.6 vdd, tail free
alter vpsc dc = 0
alter vpscb dc = $vsupv
alter rt = 1e12
alter vbp dc = $vmidv
alter vbn dc = $vmidv
ac lin 1 100meg 100meg
let cint = -imag(i(vxp))/(2*pi*100e6)*1e15
set cintv = $&cint

* discharged: both integrating nodes at 0, the pair in triode
alter vbp dc = 0
alter vbn dc = 0
ac lin 1 100meg 100meg
let cdis = -imag(i(vxp))/(2*pi*100e6)*1e15
set cdisv = $&cdis

echo "tail_reset_v = $vtr"
echo "cin_reset_ff = $cresv"
echo "cin_integrating_ff = $cintv"
echo "cin_discharged_ff = $cdisv"
.endc
.end
