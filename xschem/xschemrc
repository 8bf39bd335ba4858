# project symbols first, then xschem's stock devices (pins, labels, R, C)
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]
append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [info script]]]/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set lvs_netlist 1
set spiceprefix 1
set undo_type memory
