# dawlatch_logic: LCLK at 250 MHz; ns and pF
current_design dawlatch_logic

set clk_period 4.0
create_clock -name LCLK -period $clk_period -waveform {0 2.0} [get_ports LCLK]
set_clock_uncertainty -setup 0.10 [get_clocks LCLK]
set_clock_uncertainty -hold 0.05 [get_clocks LCLK]

# 5 % on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads: the header's LCLK inverter is about a buf_4; the SR latches as
# buf_2, as in the benches; CODE and VALID leave the macro to one gate and wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports LCLK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {THERM[*] RST_N SLEEP}]
set_load 0.010 [get_ports {CODE[*] VALID}]

# THERM settles at most 1.4 ns after the falling CLK edge (LCLK follows CLK) and is
# registered on the next rising edge, 0.6 ns later. It changes no sooner than the
# fastest decision, a far sample at ff_hot, about 0.4 ns after that edge.
set_input_delay -clock LCLK -clock_fall -max 1.4 [get_ports {THERM[*]}]
set_input_delay -clock LCLK -clock_fall -min 0.3 [get_ports {THERM[*]}]

# CODE and VALID are registered; the reader samples them on the next rising edge
set_output_delay -clock LCLK -max 1.0 [get_ports {CODE[*] VALID}]
set_output_delay -clock LCLK -min 0.0 [get_ports {CODE[*] VALID}]

# RST_N and SLEEP are asynchronous to LCLK, which is stopped while SLEEP is high. Each
# clears registers through their reset pins; at its release every register sees a D equal
# to its reset value except the synchroniser's first stage and the code registers, whose
# first samples VALID does not flag for 16 clocks (rtl, wake sequence). LCLK gives them an
# arrival for the timer only: no removal check, and the reset tree bounded at half a clock.
set_input_delay 0.0 -clock LCLK [get_ports {RST_N SLEEP}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {RST_N SLEEP}]
set_false_path -hold -from [get_ports {RST_N SLEEP}]
