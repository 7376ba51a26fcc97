# Port clock of SW and AON_H at ss on the synthesised netlist, ideal clocks and no wires: sta -no_init -exit
# with KIT_LIB, LUMORA_LIB and NETLIST set. AON_L's cells are timed here at 1.08 V, so its figures mean nothing.
read_liberty $::env(KIT_LIB)
read_liberty $::env(LUMORA_LIB)
read_verilog $::env(NETLIST)
link_design wakeup

create_clock -name port -period 20 [get_ports clk]
create_clock -name tick -period 30517.578 [get_ports clk32]
set_clock_groups -asynchronous -group port -group tick
set_input_delay 0 -clock port [get_ports sensor_event]

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -format end
report_check_types -max_slew -max_capacitance -violators
