# Gates of the block flow, and the settings it derives

# The router's report must exist and list nothing
proc require_clean_route {report} {
    if {![file exists $report]} {
        error "no router report $report"
    }
    if {[file size $report] > 0} {
        error "detailed_route left violations, see $report"
    }
}

# A setting that the Makefile passes through the environment
proc require_setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "block: no $name in the environment"
    }
    return $::env($name)
}

proc require_count {name} {
    set value [require_setting $name]
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "block: $name is '$value', not a whole number above zero"
    }
    return $value
}

# The cells must fit in the sites that tapcell left free
proc require_room {needed free} {
    foreach value [list $needed $free] {
        if {![regexp {^[0-9]+$} $value]} {
            error "block: '$value' is not a number of sites"
        }
    }
    if {$needed > $free} {
        error "block: cells need $needed sites and the core has $free beside its taps; raise ROWS or SITES"
    }
}

# Metal4 strap pitch and offset, in tracks, for a core of the given number of sites
#
# A site and a Metal4 track are both 0.48 um wide, and a strap is four tracks wide. pdngen
# stops with PDN-0185 unless the offset, half a pitch and one strap fit in the core, so a narrow
# core gets a shorter pitch. An even pitch keeps both nets' straps on whole tracks.
proc strap_tracks {sites} {
    if {![regexp {^[1-9][0-9]*$} $sites]} {
        error "block: '$sites' is not a number of sites"
    }
    set pitch [expr {min(84, 2 * ($sites / 2))}]
    set offset [expr {min(20, $pitch / 4)}]
    if {$offset + $pitch / 2 + 4 > $sites} {
        error "block: a core of $sites sites has no room for a VDD and a VSS strap; raise SITES"
    }
    return [list $pitch $offset]
}
