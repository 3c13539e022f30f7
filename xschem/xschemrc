# fleckmap xschemrc: the kit's settings, then this folder for the project's own cells.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
