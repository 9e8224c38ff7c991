# DESIGN
read_liberty $env(LATCH_PATH_LIBERTY)
read_verilog [file join [file dirname [info script]] .. tests cases latch_path.v]
link_design latch_path

# CONSTRAINTS
# Data reaches latch/D 150 ps into the 500 ps open phase, so it borrows time and the path goes on
# through the D to Q arc to out; data before the opening edge would leave only the CLK to Q arc.
create_clock -name clk -period 1000 [get_ports CLK]
set_input_transition 28 [get_ports {CLK data}]
set_input_delay 150 -clock clk [get_ports data]
set_output_delay 0 -clock clk [get_ports out]
set_load 8.0 [get_ports out]

# REPORTS
foreach edge {rise fall} {
  report_checks -${edge}_through [get_pins latch/Q] -to [get_ports out] -fields {slew cap} -digits 5
}
