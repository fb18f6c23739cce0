# The rails are connected before anything is marked dont_touch, because global_connect skips
# a dont_touch instance and the PDN step would leave our cells' VDD and VSS open.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# ifx instances
set ifx_cells [get_cells -filter "ref_name =~ ifx_*" *]
set_dont_touch $ifx_cells

# Repair must not buffer a bus, because both of its drivers are three-state.
set_dont_touch [get_nets -of_objects [get_pins -of_objects $ifx_cells -filter "direction == tristate"]]
