ladder_load: tap voltages of the whole core under its switched load, for the segment trim
* python3 design/sim.py design/ladder_load.sp --corner tt
* the input rests at VCM: for a differential input, slice k and slice -k draw charge from
* their two taps in opposite senses, so the load does not depend on the signal
.include $ROOT/cells/dawlatch_header.spice
.include $ROOT/cells/dawlatch_ladder.spice
.include $ROOT/cells/dawlatch_clkgen.spice
.include $ROOT/cells/dawlatch_slice.spice
.include $ROOT/cells/dawlatch_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/core.spice
.include $ROOT/benches/therm_load.spice
VCLK clk_s 0 PULSE(0 {vdd} 0.1n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 0
VINP inp_s vcm 0
VINN inn_s vcm 0
.control
save v(vrefp) v(vrefn) v(xdut.ladtop) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)
tran 50p 36.1n
let span = mean(v(vrefp)[0:0]) * 0
meas tran p avg v(vrefp) from=20.1n to=36.1n
meas tran n avg v(vrefn) from=20.1n to=36.1n
meas tran top avg v(xdut.ladtop) from=20.1n to=36.1n
meas tran a1 avg v(xdut.t1) from=20.1n to=36.1n
meas tran a2 avg v(xdut.t2) from=20.1n to=36.1n
meas tran a3 avg v(xdut.t3) from=20.1n to=36.1n
meas tran a4 avg v(xdut.t4) from=20.1n to=36.1n
meas tran a5 avg v(xdut.t5) from=20.1n to=36.1n
meas tran a6 avg v(xdut.t6) from=20.1n to=36.1n
meas tran a7 avg v(xdut.t7) from=20.1n to=36.1n
let e1 = (a1 - (n + 1*(p-n)/8))*1e3
let e2 = (a2 - (n + 2*(p-n)/8))*1e3
let e3 = (a3 - (n + 3*(p-n)/8))*1e3
let e4 = (a4 - (n + 4*(p-n)/8))*1e3
let e5 = (a5 - (n + 5*(p-n)/8))*1e3
let e6 = (a6 - (n + 6*(p-n)/8))*1e3
let e7 = (a7 - (n + 7*(p-n)/8))*1e3
echo "tap errors (mV): $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7"
let k3 = (e7 - e1)
echo "T7 - T1 error (mV): $&k3"
echo "pins (V): $&p $&n"
echo "drops (V): $&top $&a7 $&a6 $&a5 $&a4 $&a3 $&a2 $&a1 $&n"
.endc
.end
