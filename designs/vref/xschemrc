# KIT SETUP
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Testbenches place vref.sym by name, so this folder joins the library path.
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
