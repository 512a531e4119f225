logic: the synthesised logic alone on its own supply, its inputs replayed from the core's run
.include build/syn/dawlatch_logic_gates.spice
* written into the run's folder by benches/replay.py: a PWL source on each of lclk, rst_n,
* pd and therm1 to therm7 through the saved points of the core's run that a line between
* its neighbours would miss by more than REPLAY_TOLERANCE, and tstop, the run's end
.include replay.spice

VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
XGATES vdd 0 lclk rst_n pd therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ code0 code1 code2 valid dawlatch_logic_gates

* output loads: one kit buffer input a pin
XOC0 code0_l code0 vbench 0 sg13g2_buf_2
XOC1 code1_l code1 vbench 0 sg13g2_buf_2
XOC2 code2_l code2 vbench 0 sg13g2_buf_2
XOV valid_l valid vbench 0 sg13g2_buf_2

.control
save v(code0) v(code1) v(code2) v(valid) v(vdd) vdd#branch
tran 50p $&tstop
wrdata logic.dat v(code0) v(code1) v(code2) v(valid) v(vdd) vdd#branch
.endc
.end
