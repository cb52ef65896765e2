# ------------------------------------------------------------------
# constraint.sdc: timing of the lane logic
# ------------------------------------------------------------------
current_design rx_logic

# ---------------------------------------------------------------- clocks
# pclk is the host's 100 MHz clock. clk312 comes from the lane's TSPC
# dividers and has no phase relation to it.
create_clock -name pclk   -period 10.0 [get_ports pclk]
create_clock -name clk312 -period 3.2  [get_ports clk312]
set_clock_uncertainty 0.1 [all_clocks]
set_clock_groups -asynchronous -group {pclk} -group {clk312}

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- lane data
# The TSPC demultiplexers change data[31:0] after clk312 falls, 1.83 to
# 2.11 ns after it rises over the four corners (lane bench, extracted
# comparator and mux, clean-clone CI run of commit 735af70). The delays
# below add 0.1 ns either side for the wires and the stages' spread.
set lane_data [get_ports {data[*]}]
set_input_delay -max 2.2 -clock clk312 $lane_data
set_input_delay -min 1.7 -clock clk312 $lane_data
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $lane_data

# ---------------------------------------------------------------- APB
# The host launches and captures on pclk with 30 % of the period outside.
set apb_inputs  [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay  3.0 -clock pclk $apb_inputs
set_output_delay 3.0 -clock pclk $apb_outputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $apb_inputs
set_load 0.01 $apb_outputs

# ---------------------------------------------------------------- lane settings
# Codes and controls to the analog lane change from pclk registers and
# settle long before they are used, so they get the same budget as APB.
set lane_settings [get_ports {boost[*] h1[*] trim0[*] trim1[*] trim2[*] trim3[*]
                              cal force_enable force_sel[*] div_reset idle}]
set_output_delay 3.0 -clock pclk $lane_settings
set_load 0.02 $lane_settings
