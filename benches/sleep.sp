sleep: asleep with the clock and a full-scale sine running, entered from conversion
.include cells/dawlatch_core.spice
.include benches/fixture.spice
.include benches/core.spice
.include build/syn/dawlatch_logic_gates.spice

.param fin={250e6/8}
VCLK clk_s 0 PULSE({vdd} 0 2n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 PWL(0 0 9n 0 9.05n {vdd})
VRST rst_s 0 PWL(0 0 1n 0 1.05n {vdd})
XRSTBUF rst_n rst_s vbench 0 sg13g2_buf_2
VINP inp_s 0 SIN({vcm} 0.25 {fin})
VINN inn_s 0 SIN({vcm} -0.25 {fin})

* the synthesised logic on the measured supply, for its share of power and THERM load
XGATES vdd 0 lclk rst_n pd therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ gcode0 gcode1 gcode2 gvalid dawlatch_logic_gates

* the taps discharge into VREFN with about 3 ns time constant after entry;
* the window is the last eight whole clocks, one period of the input, over 50 ns after entry.
.control
save v(clk) v(pd) v(vrefp) v(vrefn) v(vdd) vdd#branch vrefps#branch vrefns#branch
tran 50p 104n
wrdata sleep.dat v(clk) v(pd) v(vrefp) v(vrefn) v(vdd) vdd#branch vrefps#branch vrefns#branch
.endc
.end
