source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# leaf cells are netlisted as subcircuits with their pin order
set top_is_subckt 1
