# Routed trim search timing at one corner

set corner $::env(SAR_CORNER)
read_liberty $::env(SAR_LIBERTY)
read_verilog $::env(SAR_RESULTS)/6_final.v
link_design trim_sar
read_sdc $::env(SAR_SDC)
read_spef $::env(SAR_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Check the parasitics
# The clock tree's balancing loads drive no net, so only they may lack parasitics.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string match "Found *" $line] || [string match "clkload*" $line]} {
        continue
    }
    puts "error: $corner: no parasitics for $line"
    exit 1
}

# Check that only the synchronisers' first flops go untimed
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
set setup_check [sta::redirect_string_end]
foreach line [split $setup_check "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string match "Warning: There are * unconstrained endpoints." $line]
        || [regexp {^(vddh|out)_filter\.sync\[0\]\S*/D$} $line]} {
        continue
    }
    puts "error: $corner: $line"
    exit 1
}

# Write the report
set report $::env(SAR_REPORT)
report_checks -path_delay max -group_path_count 5 -format end > $report
report_checks -path_delay min -group_path_count 5 -format end >> $report
report_checks -path_delay max -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $report

# Print the worst slack of every path group
puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"
