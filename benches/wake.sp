wake: awake, asleep, then SLEEP released 50 ps after a rising clock edge, ramp across all thresholds, the core without the logic
.include cells/dawlatch_core.spice
.include benches/fixture.spice
.include benches/core.spice
.include benches/therm_load.spice

VCLK clk_s 0 PULSE({vdd} 0 2n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 PWL(0 0 9n 0 9.05n {vdd} 24.05n {vdd} 24.1n 0)
VRST rst_s 0 PWL(0 0 1n 0 1.05n {vdd})
XRSTBUF rst_n rst_s vbench 0 sg13g2_buf_2
VINP inp_s 0 PWL(0 {vcm-0.25} 24n {vcm-0.25} 346n {vcm+0.25})
VINN inn_s 0 PWL(0 {vcm+0.25} 24n {vcm+0.25} 346n {vcm-0.25})

* the logic runs after this deck (benches/replay.py, benches/logic.sp) on the saved
* LCLK, RST_N, SLEEP and THERM; therm_load.spice holds its input loads

.control
save v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(lclk) v(rst_n) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
tran 50p 354n
wrdata wake.dat v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(lclk) v(rst_n) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
.endc
.end
