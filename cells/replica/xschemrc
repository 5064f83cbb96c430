source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# cell symbols
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]/..]
