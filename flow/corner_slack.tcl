# worst setup and hold slack at each corner, on the extracted parasitics
set file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $file "corner $corner"
  foreach side {max min} {
    puts $file [format "worst slack %s %.4f" $side [sta::worst_slack -$side -scene $corner]]
  }
}
close $file
