sleep: asleep with the clock and a full-scale sine running, entered from conversion
.include cells/dawlatch_core.spice
.include benches/fixture.spice
.include benches/therm_load.spice

.param fin={7/64*250e6}
VCLK clk_s 0 PULSE({vdd} 0 2n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 PWL(0 0 13n 0 13.05n {vdd})
VINP inp_s 0 SIN({vcm} 0.25 {fin})
VINN inn_s 0 SIN({vcm} -0.25 {fin})

.control
save v(clk) v(pd) v(vrefp) v(vrefn) v(vdd) vdd#branch vrefps#branch vrefns#branch
tran 5p 72n
wrdata sleep.dat v(clk) v(pd) v(vrefp) v(vrefn) v(vdd) vdd#branch vrefps#branch vrefns#branch
.endc
.end
