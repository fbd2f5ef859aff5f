add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails on Metal1 and upright Metal4 straps as the block's supply pins, with no
# ring, because the block sits inside the macro's own grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -pitch {16.0} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
