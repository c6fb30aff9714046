read_liberty $::env(EGMULL_LIB)
read_verilog [file join [file dirname [info script]] sta_reset_read.v]
link_design top
create_clock -name ca -period 10000 [get_ports a]
set_input_delay 0 -clock ca [get_ports {r b}]
set_input_transition $::env(EGMULL_SLEW) [get_ports {a r b}]
set_clock_transition $::env(EGMULL_SLEW) [get_clocks ca]
set_load 0.001 [get_ports y]
report_checks -to u1/R -path_delay max -format full -digits 4
report_checks -to u1/R -path_delay min -format full -digits 4
exit
