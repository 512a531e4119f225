sine: full-scale sine at 250 MS/s, 31 cycles in 64 samples, the core without the logic
.include cells/dawlatch_core.spice
.include benches/fixture.spice
.include benches/core.spice
.include benches/therm_load.spice

* 121.1 MHz, every one of the 64 phases once; codes.py judges samples 17 to 80,
* VALID flagging sample 16 first after the reset
.param fin={31/64*250e6}
VCLK clk_s 0 PULSE({vdd} 0 2n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 0
VRST rst_s 0 PWL(0 0 1n 0 1.05n {vdd})
XRSTBUF rst_n rst_s vbench 0 sg13g2_buf_2
VINP inp_s 0 SIN({vcm} 0.25 {fin})
VINN inn_s 0 SIN({vcm} -0.25 {fin})

* the logic runs after this deck (benches/replay.py, benches/logic.sp) on the saved
* LCLK, RST_N, SLEEP and THERM; therm_load.spice holds its input loads

* the code of sample 80 is read between the rising edges at 324 and 328 ns
.control
save v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vdd) vdd#branch vrefps#branch vrefns#branch v(lclk) v(rst_n) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
tran 50p 332n
wrdata sine.dat v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vdd) vdd#branch vrefps#branch vrefns#branch v(lclk) v(rst_n) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
.endc
.end
