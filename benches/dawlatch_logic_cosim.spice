* The deck must define the d_cosim model dawlatch_logic_vvp, with its $ROOT
* path, because design/sim.py replaces $ROOT in the deck and not in includes.
.subckt dawlatch_logic_cosim VBENCH VSS LCLK RST_N SLEEP THERM1 THERM2 THERM3 THERM4
+ THERM5 THERM6 THERM7 CODE0 CODE1 CODE2 VALID

* inputs
* The THERM buffers are the logic's share of the THERM load.
XILCLK LCLK_B LCLK VBENCH VSS sg13g2_buf_2
XIRST RST_N_B RST_N VBENCH VSS sg13g2_buf_2
XISLEEP SLEEP_B SLEEP VBENCH VSS sg13g2_buf_2
XITH1 THERM1_B THERM1 VBENCH VSS sg13g2_buf_2
XITH2 THERM2_B THERM2 VBENCH VSS sg13g2_buf_2
XITH3 THERM3_B THERM3 VBENCH VSS sg13g2_buf_2
XITH4 THERM4_B THERM4 VBENCH VSS sg13g2_buf_2
XITH5 THERM5_B THERM5 VBENCH VSS sg13g2_buf_2
XITH6 THERM6_B THERM6 VBENCH VSS sg13g2_buf_2
XITH7 THERM7_B THERM7 VBENCH VSS sg13g2_buf_2
AIN [LCLK_B RST_N_B SLEEP_B THERM1_B THERM2_B THERM3_B THERM4_B THERM5_B THERM6_B THERM7_B]
+ [lclk_d rst_n_d sleep_d therm1_d therm2_d therm3_d therm4_d therm5_d therm6_d therm7_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* logic
ALOGIC [lclk_d rst_n_d sleep_d therm1_d therm2_d therm3_d therm4_d therm5_d therm6_d therm7_d]
+ [code0_d code1_d code2_d valid_d] dawlatch_logic_vvp

* outputs
AOUT [code0_d code1_d code2_d valid_d] [CODE0_A CODE1_A CODE2_A VALID_A] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
XOCODE0 CODE0 CODE0_A VBENCH VSS sg13g2_buf_2
XOCODE1 CODE1 CODE1_A VBENCH VSS sg13g2_buf_2
XOCODE2 CODE2 CODE2_A VBENCH VSS sg13g2_buf_2
XOVALID VALID VALID_A VBENCH VSS sg13g2_buf_2
.ends dawlatch_logic_cosim
