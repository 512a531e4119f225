sine: full-scale sine at 250 MS/s, 31 cycles in 64 samples, synthesised logic in the loop
.include cells/dawlatch_core.spice
.include benches/fixture.spice
.include benches/core.spice
.include build/syn/dawlatch_logic_gates.spice

* 121.1 MHz, every one of the 64 phases once; codes.py judges samples 17 to 80,
* VALID flagging sample 16 first after the reset
.param fin={31/64*250e6}
VCLK clk_s 0 PULSE({vdd} 0 2n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 0
VRST rst_s 0 PWL(0 0 1n 0 1.05n {vdd})
XRSTBUF rst_n rst_s vbench 0 sg13g2_buf_2
VINP inp_s 0 SIN({vcm} 0.25 {fin})
VINN inn_s 0 SIN({vcm} -0.25 {fin})

* the logic as kit cells on the measured supply, so the power figure holds it;
* its THERM inputs are the THERM load beside the mdac's drivers in core.spice
XGATES vdd 0 lclk rst_n pd therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ code0 code1 code2 valid dawlatch_logic_gates

* output loads: one kit buffer input a pin
XOC0 code0_l code0 vbench 0 sg13g2_buf_2
XOC1 code1_l code1 vbench 0 sg13g2_buf_2
XOC2 code2_l code2 vbench 0 sg13g2_buf_2
XOV valid_l valid vbench 0 sg13g2_buf_2

* the code of sample 80 is read between the rising edges at 324 and 328 ns
.control
save v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(code0) v(code1) v(code2) v(valid) v(vdd) vdd#branch vrefps#branch vrefns#branch
tran 50p 332n
wrdata sine.dat v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(code0) v(code1) v(code2) v(valid) v(vdd) vdd#branch vrefps#branch vrefns#branch
.endc
.end
