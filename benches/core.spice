XDUT vdd 0 vrefp vrefn vinp vinn clk pd therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ lclk smpe smp dawlatch_core

* mdac sampling-switch drivers on the phase ports
XSMPEL smpe_o smpe vbench 0 sg13g2_buf_4
XSMPL smp_o smp vbench 0 sg13g2_buf_4

* therm loads: the input of each mdac dac-switch driver, one kit inverter (about 2 fF)
XTHF1 thf1 therm1 vbench 0 sg13g2_inv_1
XTHF2 thf2 therm2 vbench 0 sg13g2_inv_1
XTHF3 thf3 therm3 vbench 0 sg13g2_inv_1
XTHF4 thf4 therm4 vbench 0 sg13g2_inv_1
XTHF5 thf5 therm5 vbench 0 sg13g2_inv_1
XTHF6 thf6 therm6 vbench 0 sg13g2_inv_1
XTHF7 thf7 therm7 vbench 0 sg13g2_inv_1
