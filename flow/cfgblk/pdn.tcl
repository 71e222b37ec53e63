# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# CORE GRID
# The block is far smaller than the platform's ring needs, so its supply pins are TopMetal1 stripes
# over Metal1 followpins.
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -pitch 7.56 -offset 0 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 20.0 -offset 5.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
