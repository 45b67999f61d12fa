# Column buffer schematics

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {set env(PDK_ROOT) /opt/pdk}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Netlist each cell as a .subckt, next to the batch netlists
set top_is_subckt 1
set netlist_dir [file normalize [file dirname [info script]]/../build/xschem]
