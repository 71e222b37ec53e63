# The filter's cells and nets keep the sizes and loads that the filter bench simulates. Their
# supply pins are joined first, because global_connect skips a dont_touch instance.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells u_filter_*]
set_dont_touch [get_nets {LOAD load_late strobe_n}]
