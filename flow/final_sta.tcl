# one corner a session, so that no latency or parasitic mixes the corners
read_liberty $::env(HOHLOK_LIBERTY)
read_db $::env(HOHLOK_RESULTS)/6_final.odb
read_sdc $::env(HOHLOK_SDC)
set_propagated_clock [all_clocks]

# CTS names the q3 tree's buffers after the port cnt_q[3], and OpenSTA reads
# those names back from the SPEF as bus bits and drops their parasitics. They
# are renamed in this session only.
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if { [string match {clkbuf_*\[*} $name] } {
    $inst rename [string map {[ _ ] _} $name]
  }
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HOHLOK_RCX_RULES)
write_spef $::env(HOHLOK_SPEF)
read_spef $::env(HOHLOK_SPEF)

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_design_area
report_parasitic_annotation
report_checks -path_delay max -format slack_only
report_checks -path_delay min -format slack_only
report_checks -path_delay max -fields {fanout cap slew} -digits 3
report_checks -path_delay min -fields {fanout cap slew} -digits 3
report_check_types -violators -max_slew -max_capacitance -max_fanout
