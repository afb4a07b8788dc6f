# Keep the structural GATE buffers of block/tmr4.v: the flow's buffer
# removal before placement would otherwise take them out. Run by the flow
# as PRE_FLOORPLAN_TCL (block/config.mk). The flow's global_connect skips
# don't-touch instances, so their supply pins are joined here first, with
# the nets and pins of the platform's pdn.tcl.
set buffers [get_cells gate_buffer*]
if {[llength $buffers] != 4} {
    error "dont_touch.tcl: expected 4 GATE buffers, found [llength $buffers]"
}
add_global_connection -net VDD -inst_pattern {^gate_buffer[0-9]$} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {^gate_buffer[0-9]$} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {^gate_buffer[0-9]$} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {^gate_buffer[0-9]$} -pin_pattern {^VNB$}
global_connect
set_dont_touch $buffers
puts "dont_touch.tcl: kept [llength $buffers] GATE buffers, their supply pins joined"
