# clofold_ctrl: 96 MHz on clk96, 5 % derate
current_design clofold_ctrl

set clk_period 10.416
create_clock -name clk96 -period $clk_period [get_ports clk96]
set_clock_uncertainty 0.1 [get_clocks clk96]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pads through a kit buffer; D, TRIM and RST_N into the macro's inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n sck sdi cs_n code[*]}]
set_load 0.02 [all_outputs]

# SCK, SDI and CS_N are asynchronous; each meets one synchroniser flop
set_input_delay -clock clk96 -max 2.0 [get_ports {sck sdi cs_n}]
set_input_delay -clock clk96 -min 0.5 [get_ports {sck sdi cs_n}]

# the synthesizer launches the code on the falling edge
set_input_delay -clock clk96 -clock_fall -max 1.0 [get_ports {code[*]}]
set_input_delay -clock clk96 -clock_fall -min 0.2 [get_ports {code[*]}]

# D captured at PH0, one CLK96 rising edge on; TRIM, PD and the macro's RST_N the same
set_output_delay -clock clk96 -max 1.0 [get_ports {d[*] trim[*] pd macro_rst_n}]
set_output_delay -clock clk96 -min 0.0 [get_ports {d[*] trim[*] pd macro_rst_n}]

# asynchronous assert; the release goes through two flops
set_input_delay -clock clk96 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
