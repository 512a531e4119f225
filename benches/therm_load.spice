* the logic's input loads, for benches that run without it: a kit buffer on each THERM, and
* on LCLK its 17 flop clock pins, 2.77 fF each (typical Liberty)
XTHB1 thb1 therm1 vbench 0 sg13g2_buf_2
XTHB2 thb2 therm2 vbench 0 sg13g2_buf_2
XTHB3 thb3 therm3 vbench 0 sg13g2_buf_2
XTHB4 thb4 therm4 vbench 0 sg13g2_buf_2
XTHB5 thb5 therm5 vbench 0 sg13g2_buf_2
XTHB6 thb6 therm6 vbench 0 sg13g2_buf_2
XTHB7 thb7 therm7 vbench 0 sg13g2_buf_2
CLCLK lclk 0 47f
