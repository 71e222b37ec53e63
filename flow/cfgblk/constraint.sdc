current_design cfgblk

# CLOCKS
# LOAD is timed as a clock of the SCK period that rises half a period after SCK. The port's
# protocol asks for exactly that spacing between the last SCK edge and LOAD.
set sck_period 50.0
create_clock -name sck -period $sck_period [get_ports SCK]
create_clock -name load -period $sck_period \
  -waveform [list [expr {$sck_period / 2}] [expr {$sck_period * 3 / 4}]] [get_ports LOAD]

# The filtered strobe clocks the holding register. OpenSTA carries no clock through the
# C-element's three-state arcs, so the strobe is a generated clock on its output with a stated
# source latency. The block stage checks that it spans the filter's delay in the routed block.
create_generated_clock -name strobe -source [get_ports LOAD] -divide_by 1 -invert \
  [get_pins u_filter_celem/Y]
set_clock_latency -source -early 0.0 [get_clocks strobe]
set_clock_latency -source -late 2.0 [get_clocks strobe]

set_clock_uncertainty 0.25 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# INPUTS
set_input_delay [expr {$sck_period / 5}] -clock sck [get_ports {SDI RST_N}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {SDI RST_N SCK LOAD}]

# OUTPUTS
set_output_delay [expr {$sck_period / 5}] -clock sck [get_ports SDO]
set_output_delay [expr {$sck_period / 5}] -clock load [get_ports {CFG* PARITY}]
set_load 0.02 [all_outputs]
