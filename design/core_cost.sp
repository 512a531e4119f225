core_cost: 6.5 clocks of the whole core with its bench, for the cost of a clock (rusage)
.include $ROOT/cells/dawlatch_header.spice
.include $ROOT/cells/dawlatch_ladder.spice
.include $ROOT/cells/dawlatch_clkgen.spice
.include $ROOT/cells/dawlatch_slice.spice
.include $ROOT/cells/dawlatch_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/core.spice
.include $ROOT/benches/therm_load.spice
.param fin={31/64*250e6}
VCLK clk_s 0 PULSE(0 {vdd} 0.1n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 0
VINP inp_s 0 SIN({vcm} 0.25 {fin})
VINN inn_s 0 SIN({vcm} -0.25 {fin})
.control
save v(clk) vdd#branch
tran 50p 26n
rusage all
.endc
.end
