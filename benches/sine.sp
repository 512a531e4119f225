sine: full-scale sine at 250 MS/s, 7 cycles in 64 samples, logic in the loop
.include cells/dawlatch_core.spice
.include benches/fixture.spice
.include benches/dawlatch_logic_cosim.spice
.model dawlatch_logic_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/dawlatch_logic_cosim.vvp"] delay=10p

.param fin={7/64*250e6}
VCLK clk_s 0 PULSE({vdd} 0 2n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 0
VRST rst_s 0 PWL(0 0 1n 0 1.05n {vdd})
XRSTBUF rst_n rst_s vbench 0 sg13g2_buf_2
VINP inp_s 0 SIN({vcm} 0.25 {fin})
VINN inn_s 0 SIN({vcm} -0.25 {fin})

XLOGIC vbench 0 lclk rst_n pd therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ code0 code1 code2 valid dawlatch_logic_cosim

.control
save v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(code0) v(code1) v(code2) v(valid) v(vdd) vdd#branch vrefps#branch vrefns#branch
tran 50p 320n
wrdata sine.dat v(clk) v(smpe) v(pd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(code0) v(code1) v(code2) v(valid) v(vdd) vdd#branch vrefps#branch vrefns#branch
.endc
.end
