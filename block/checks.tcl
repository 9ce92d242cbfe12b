# Gates of the block flow

# The router's report must exist and list nothing
proc require_clean_route {report} {
    if {![file exists $report]} {
        error "no router report $report"
    }
    if {[file size $report] > 0} {
        error "detailed_route left violations, see $report"
    }
}
