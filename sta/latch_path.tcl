# DESIGN
read_liberty $env(LATCH_PATH_LIBERTY)
read_verilog [file join [file dirname [info script]] .. tests cases latch_path.v]
link_design latch_path

# CONSTRAINTS
# Data reaches each latch's D 150 ps into its 500 ps open phase, so it borrows time and the path goes on
# through the D to Q arc to the output; data before the opening edge would leave only the CLK to Q arc.
# DLLx1 is open while CLK is low, so low_data is timed from the falling edge and reaches low_latch/D at
# 650 ps, inside the low phase.
create_clock -name clk -period 1000 [get_ports CLK]
set_input_transition 28 [get_ports {CLK high_data low_data}]
set_input_delay 150 -clock clk [get_ports high_data]
set_input_delay 150 -clock clk -clock_fall [get_ports low_data]
set_output_delay 0 -clock clk [get_ports {high_out low_out}]
set_load 8.0 [get_ports {high_out low_out}]

# REPORTS
foreach {latch port} {high_latch high_out low_latch low_out} {
  foreach edge {rise fall} {
    report_checks -${edge}_through [get_pins $latch/Q] -to [get_ports $port] -fields {slew cap} -digits 5
  }
}
