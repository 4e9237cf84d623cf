# ------------------------------------------------------------------------------
# check.tcl  routing DRC and antenna check of the final sar10_ctrl layout
# ------------------------------------------------------------------------------
# The detailed router's checker and the antenna checker run again on the
# flow's final database (after fill), as a cross-check of its route metrics.
# Environment: SAR10_RESULTS, SAR10_OUT.
set results $::env(SAR10_RESULTS)
set out     $::env(SAR10_OUT)

read_db $results/6_final.odb
drt::check_drc -output_file $out/final_drc.rpt
set nets [check_antennas -report_file $out/final_antennas.rpt]

set f [open $out/final_antennas.txt w]
puts $f "antenna_nets $nets"
close $f
