# xschemrc - project xschem set-up over the IHP kit
set env(PDK) ihp-sg13g2
set project_dir [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$project_dir
set netlist_type spice
