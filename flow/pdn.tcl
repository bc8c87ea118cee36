# ----------------------------------------------------------------------------
# pdn.tcl   trim register grid for the 34 um column
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------

add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# One met4 strap of each supply, vss centred at x = 3.08 and vdd at 27.08,
# run out to the die's top and bottom edges, where the column joins them.
# The stock grid's 27 um pitch would leave a single strap in the 34 um die.
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch 48.00 -offset 1.24 \
    -spacing 22.40 -starts_with GROUND -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
