# Delay of one inverter arc at a given input transition and load, as OpenSTA interpolates it
read_liberty $::env(USHER_LIBERTY)
read_verilog $::env(USHER_NETLIST)
link_design one_inverter
set_input_transition $::env(USHER_SLEW) [get_ports in]
set_load $::env(USHER_LOAD) [get_ports out]
report_dcalc -from stage/A -to stage/Y -digits 6
