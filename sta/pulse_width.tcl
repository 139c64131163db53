# Pulse-width checks of one netlist under one SDC
source [file join [file dirname [info script]] load.tcl]
read_verilog $::env(SLATE_NETLIST)
link_design $::env(SLATE_TOP)
read_sdc $::env(SLATE_SDC)

# report_check_types lists only the worst check unless asked for more
report_check_types -min_pulse_width -max_count 10000 -digits 6

foreach pin $::env(SLATE_SLEW_PINS) {
  report_slews -digits 6 $pin
}
