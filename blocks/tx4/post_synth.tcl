# flintmux_tx4: the netlist is hand-instantiated; keep every instance as written
# (no resizing, removal or footprint swap by the resizer). Nets stay free.
# dont_touch instances are skipped by later global_connect calls (ODB-0383), so the
# supply pins are connected here first, with the platform's own patterns.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
puts "flintmux_tx4: supplies connected, dont_touch on [llength [get_cells *]] instances"
