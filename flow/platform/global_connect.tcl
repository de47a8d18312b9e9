# Supply connections of zt_hv cells: every VDD pin to the net VDD, every VSS pin to VSS.
# Sourced by pdn.tcl, and by a block before it marks its instances dont_touch, since
# global_connect skips a dont_touch instance (ODB-0383) or net (ODB-0379).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
