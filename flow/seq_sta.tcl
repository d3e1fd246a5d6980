#------------------------------------------------------------------------------
# seq_sta.tcl  routed sequencer timing at one Liberty corner
#------------------------------------------------------------------------------

read_db      $::env(SEQ_STA_ODB)
read_liberty $::env(SEQ_STA_LIB)
puts "liberty: $::env(SEQ_STA_LIB)"
read_sdc     $::env(SEQ_STA_SDC)
read_spef    $::env(SEQ_STA_SPEF)
set_propagated_clock [all_clocks]

# Reset release into the counter registers is timed as recovery and removal
set sta_recovery_removal_checks_enabled 1

report_units
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
