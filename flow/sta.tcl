set check $::env(FLOW_CHECK)  ;# setup at the slow corner, hold at the fast one
set side [dict get {setup max hold min} $check]
set report $::env(FLOW_REPORT)

proc note {report text} {
    set file [open $report a]
    puts $file $text
    close $file
}

# DESIGN
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design sequencer
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FLOW_SPEF)
set_cmd_units -time ns

# PARASITICS
# Drivers of unused outputs (a tie cell's spare pin, a half adder's sum) have
# no net in the SPEF. Any other unannotated driver is listed as an error.
file delete $report
note $report "check $check"
note $report "corner $::env(FLOW_CORNER)"
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
note $report [string trimright $annotation]
foreach name [regexp -all -inline -line {^ \S+$} $annotation] {
    set name [string trim $name]
    set driver [get_pins -quiet $name]
    if {$driver eq ""} { set driver [get_ports -quiet $name] }
    if {$driver eq ""} { note $report "unannotated load on $name"; continue }
    set net [get_nets -quiet -of_objects $driver]
    if {$net in {"" NULL}} continue
    set ends [concat [get_pins -quiet -of_objects $net] [get_ports -quiet -of_objects $net]]
    if {[llength $ends] > 1} { note $report "unannotated load on $name" }
}

# PATHS
check_setup -verbose >> $report
report_checks -path_delay $side -group_path_count 5 -format full -digits 4 >> $report

# The range_request to ready path is listed again, so that its loss shows.
note $report "range_request to ready"
report_checks -path_delay $side -from [get_ports range_request] -to [get_ports ready] \
    -format full -digits 4 >> $report

# So are the worst paths between flops on the two edges of clk, which have
# half a period for setup. The ports' budgets would hide them otherwise.
set rising [all_registers -rise_clock clk -edge_triggered]
set falling [all_registers -fall_clock clk -edge_triggered]
note $report "rising to falling edge"
report_checks -path_delay $side -from $rising -to $falling -format full -digits 4 >> $report
note $report "falling to rising edge"
report_checks -path_delay $side -from $falling -to $rising -format full -digits 4 >> $report

report_worst_slack -$side -digits 4 >> $report
