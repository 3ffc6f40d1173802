# Slack of the routed sequencer at one corner: openroad -exit timing.tcl, with the files in the environment

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

report_parasitic_annotation
check_setup -verbose

# worst path of each group
set folder $::env(TIMING_OUT)
report_checks -path_delay max -group_path_count 1 -digits 3 > $folder/setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 3 > $folder/hold.rpt


# Clock-to-output delays of the codes from each clock, one line an output, for the sequencer's model in the whole
# circuit
set code_outputs [get_ports {en sel[*] trim[*] div[*] gap[*]}]
set outputs_report $folder/outputs.rpt
close [open $outputs_report w]
foreach clock {q16 sclk} {
    foreach kind {max min} {
        report_checks -path_delay $kind -from [get_clocks $clock] -to $code_outputs -group_path_count 100 \
            -endpoint_path_count 1 -format end -digits 3 >> $outputs_report
    }
}
