* the logic's input loads, for benches that run without it (the routed netlist's first
* cells): a kit buf_1 on each THERM, and on LCLK the clock tree's root buf_2 behind a 10 fF wire
XTHB1 thb1 therm1 vbench 0 sg13g2_buf_1
XTHB2 thb2 therm2 vbench 0 sg13g2_buf_1
XTHB3 thb3 therm3 vbench 0 sg13g2_buf_1
XTHB4 thb4 therm4 vbench 0 sg13g2_buf_1
XTHB5 thb5 therm5 vbench 0 sg13g2_buf_1
XTHB6 thb6 therm6 vbench 0 sg13g2_buf_1
XTHB7 thb7 therm7 vbench 0 sg13g2_buf_1
XLCB lcb lclk vbench 0 sg13g2_buf_2
XWLCLK lclk 0 cparasitic c=10f
