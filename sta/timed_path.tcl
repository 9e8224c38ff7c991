# DESIGN
read_liberty $env(TIMED_PATH_LIBERTY)
read_verilog [file join [file dirname [info script]] .. tests cases timed_path.v]
link_design timed_path

# CONSTRAINTS
# An ideal clock reaches the flops with zero slew whatever the port transition, so the
# clock is propagated to give both CLK pins the ramp set on the port.
create_clock -name clk -period 2000 [get_ports CLK]
set_input_transition $env(TIMED_PATH_SLEW) [get_ports CLK]
set_propagated_clock [all_clocks]
set_load $env(TIMED_PATH_LOAD) [get_nets link]

# POCV
# A quantile of 0 leaves the scalar mode, which is POCV off.
set quantile $env(TIMED_PATH_QUANTILE)
set sta_pocv_quantile $quantile
if {$quantile > 0} {
  set sta_pocv_mode normal
}
puts "pocv mode $sta_pocv_mode quantile $sta_pocv_quantile"

# REPORTS
foreach edge {rise fall} {
  report_checks -${edge}_to [get_pins u2/D] -format full_clock -digits 5
}
