read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design sar_ctrl
read_spef $::env(STA_RESULTS)/6_final.spef
set ::clock_tree_built 1
source [file join [file dirname [info script]] sar_ctrl.sdc]

# CONSTRAINTS
check_setup -verbose > $::env(STA_OUT)/check_setup.txt

# WORST PATH OF EACH GROUP
report_checks -path_delay max -format json > $::env(STA_OUT)/setup.json
report_checks -path_delay min -format json > $::env(STA_OUT)/hold.json

# SWITCH OUTPUTS FROM EACH EDGE
foreach port $switch_ports {
    set name [regsub -all {[][]} [get_name $port] _]
    report_checks -rise_from [get_clocks clk] -to $port -path_delay max -format json \
        > $::env(STA_OUT)/rise_$name.json
    report_checks -fall_from [get_clocks clk] -to $port -path_delay max -format json \
        > $::env(STA_OUT)/fall_$name.json
}
