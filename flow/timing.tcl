# Routed timing at one corner

foreach name {TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_LIBERTY TIMING_DELAY TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}

# load the routed design with one Liberty corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# write the worst path and the unconstrained endpoints
set report $::env(TIMING_REPORT)
report_checks -path_delay $::env(TIMING_DELAY) -digits 4 -fields {slew cap} > $report
check_setup -verbose >> $report
exit 0
