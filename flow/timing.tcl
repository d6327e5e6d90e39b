set report $::env(FLOW_REPORT)
file delete -force $report

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# drivers without parasitics must drive nothing (clock-tree dummy loads, spare outputs)
set unannotated_file $report.unannotated
report_parasitic_annotation -report_unannotated > $unannotated_file
set block [ord::get_db_block]
set loaded 0
set stream [open $unannotated_file r]
foreach line [split [read $stream] "\n"] {
  if {![regexp {^ (\S+)$} $line -> name]} {
    continue
  }
  set iterm [$block findITerm $name]
  if {$iterm eq "NULL"} {
    incr loaded
    continue
  }
  set net [$iterm getNet]
  if {$net ne "NULL" && [$net getITermCount] + [$net getBTermCount] > 1} {
    incr loaded
  }
}
close $stream

set setup_file $report.setup
check_setup -verbose > $setup_file

# the violator list goes beside the report, the counts into it
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.violators

# placed logic cells, without taps and fillers
set cells 0
set area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP ENDCAP_PRE ENDCAP_POST}} {
    continue
  }
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

sta::redirect_file_append_begin $report
report_units
sta::redirect_file_end
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
set stream [open $report a]
foreach kind {slew capacitance fanout} {
  puts $stream "max $kind violations [sta::max_${kind}_violation_count]"
}
puts $stream "unannotated loaded drivers $loaded"
puts $stream "cells $cells"
puts $stream [format "cell area um2 %.2f" $area]
close $stream
report_power -digits 4 >> $report
