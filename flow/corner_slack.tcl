#==============================================================================
# corner_slack.tcl  Worst slack of each corner into the final metrics
#==============================================================================

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]
    puts "corner $corner $check slack $slack"
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
  }
}
