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

* charge meters: each pin's current into 1 pF (1 V a pC), held at zero until QRST falls at
* 40 ns. The mean of the branch current over the gear steps reads the clock's displacement
* currents as about 0.3 uA of leakage at ff_hot; the charge that the simulator itself
* integrates does not (design failures, Sleep current over the limit at ff_hot, third attempt)
.model qmeter sw vt=0.5 vh=0.1 ron=1 roff=1e15
VQRST qrst 0 PWL(0 1 40n 1 40.01n 0)
FQD 0 qd VDD 1
CQD qd 0 1p
SQD qd 0 qrst 0 qmeter
FQP 0 qp VREFPS 1
CQP qp 0 1p
SQP qp 0 qrst 0 qmeter
FQN 0 qn VREFNS 1
CQN qn 0 1p
SQN qn 0 qrst 0 qmeter

* the taps discharge into VREFN after entry, slowest at ss: 45 ns after entry they still added
* 0.46 uA at ss_cold (run K, the clean-clone CI of 86d3cc6). The window is the last eight
* whole clocks, one period of the input, over 50 ns after entry.
.control
save v(clk) v(pd) v(qrst) v(qd) v(qp) v(qn)
tran 50p 104n
wrdata sleep.dat v(clk) v(pd) v(qrst) v(qd) v(qp) v(qn)
.endc
.end
