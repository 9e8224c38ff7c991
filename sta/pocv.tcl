# DESIGN
read_liberty $env(POCV_LIBERTY)
read_verilog [file join [file dirname [info script]] .. tests cases pocv_path.v]
link_design pocv_path

# CONSTRAINTS
# An ideal clock reaches the flops with zero slew whatever the port transition, so the
# clock is propagated to give the launch arc the 28 ps set on CLK.
create_clock -name clk -period 500 [get_ports CLK]
set_input_transition 28 [get_ports CLK]
set_propagated_clock [all_clocks]
set_load 8.0 [get_nets path]

# POCV
# OpenSTA 3.1.0 has no set_pocv_mode command, only the sta_pocv_mode and
# sta_pocv_quantile variables. A quantile of 0 leaves the scalar mode, which is POCV off.
set quantile 3
if {[info exists env(POCV_QUANTILE)]} {
  set quantile $env(POCV_QUANTILE)
}
set sta_pocv_quantile $quantile
if {$quantile > 0} {
  set sta_pocv_mode normal
}
puts "pocv mode $sta_pocv_mode quantile $sta_pocv_quantile"

# REPORTS
foreach edge {rise fall} {
  report_checks -${edge}_to [get_pins capture/D] -format full_clock -fields {slew cap} -digits 5
}
