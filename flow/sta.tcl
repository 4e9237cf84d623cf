# ------------------------------------------------------------------------------
# sta.tcl  one library corner of the routed sar10_ctrl
# ------------------------------------------------------------------------------
# With both corners in one session the flow reports one worst slack for the
# two; here one Liberty is loaded at a time, with the block's SDC (its 5 %
# derate included) and the flow's own extraction of the final layout.
# Environment: SAR10_CORNER, SAR10_LIB, SAR10_SDC, SAR10_RESULTS, SAR10_OUT.
set corner  $::env(SAR10_CORNER)
set results $::env(SAR10_RESULTS)
set out     $::env(SAR10_OUT)

read_liberty $::env(SAR10_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(SAR10_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# A port without a delay or an endpoint without a clock would pass unseen.
if { ![check_setup -verbose] } {
  error "sta $corner: unconstrained ports or endpoints"
}

set rpt $out/sta_$corner.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $rpt

# Worst slack in ns over every path group (clk and asynchronous: recovery and
# removal of the reset pins included).
set f [open $out/slack_$corner.txt w]
puts $f "setup [worst_slack -max]"
puts $f "hold [worst_slack -min]"
close $f
