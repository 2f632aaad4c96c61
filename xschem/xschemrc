# xschem setup of r2r_dac8, written by lusgen.views.xschem
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices:[file dirname [file normalize [info script]]]

# The testbenches netlist as top-level decks. Add --tcl {set top_is_subckt 1} to netlist r2r_dac8.sch as a .subckt.
set top_is_subckt 0
