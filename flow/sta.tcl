foreach name {QCT_CORNER QCT_LIBERTY QCT_ODB QCT_SPEF QCT_SDC QCT_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "sta.tcl: $name is not set"
  }
}
set report $::env(QCT_REPORT)

proc heading {text} {
  set out [open $::report a]
  puts $out "== $text =="
  close $out
}

file delete -force $report
heading "corner $::env(QCT_CORNER)"
set out [open $report a]
puts $out "liberty $::env(QCT_LIBERTY)"
puts $out "odb $::env(QCT_ODB)"
puts $out "spef $::env(QCT_SPEF)"
close $out

read_liberty $::env(QCT_LIBERTY)
read_db $::env(QCT_ODB)
set ::clock_tree_built 1
read_sdc $::env(QCT_SDC)
read_spef $::env(QCT_SPEF)

heading "annotation"
report_parasitic_annotation -report_unannotated >> $report

heading "check_setup"
check_setup -verbose >> $report

heading "setup"
report_checks -path_delay max -group_path_count 1 -digits 4 >> $report

heading "hold"
report_checks -path_delay min -group_path_count 1 -digits 4 >> $report

heading "end"
