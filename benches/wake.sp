wake: awake, asleep, then SLEEP released 50 ps after a rising clock edge, ramp across all thresholds
.include cells/dawlatch_core.spice
.include benches/fixture.spice
.include benches/core.spice
.include benches/dawlatch_logic_cosim.spice
.model dawlatch_logic_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/dawlatch_logic_cosim.vvp"] delay=10p

VCLK clk_s 0 PULSE({vdd} 0 2n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 PWL(0 0 9n 0 9.05n {vdd} 24.05n {vdd} 24.1n 0)
VRST rst_s 0 PWL(0 0 1n 0 1.05n {vdd})
XRSTBUF rst_n rst_s vbench 0 sg13g2_buf_2
VINP inp_s 0 PWL(0 {vcm-0.25} 24n {vcm-0.25} 346n {vcm+0.25})
VINN inn_s 0 PWL(0 {vcm+0.25} 24n {vcm+0.25} 346n {vcm-0.25})

XLOGIC vbench 0 lclk rst_n pd therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ code0 code1 code2 valid dawlatch_logic_cosim

.control
save v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(code0) v(code1) v(code2) v(valid)
tran 50p 354n
wrdata wake.dat v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(code0) v(code1) v(code2) v(valid)
.endc
.end
