# Setup and hold paths to the data pins named by SLATE_DATA_PINS
source [file join [file dirname [info script]] load.tcl]
read_verilog $::env(SLATE_NETLIST)
link_design $::env(SLATE_TOP)
read_sdc $::env(SLATE_SDC)

# report_checks gives one path per endpoint, so each data edge is asked for alone
foreach pin $::env(SLATE_DATA_PINS) {
  foreach delay {max min} {
    foreach edge {-rise_to -fall_to} {
      report_checks -path_delay $delay $edge $pin -format full_clock -fields {slew} -digits 6
    }
  }
}
