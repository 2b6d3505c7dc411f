# Figures of one flow run, read from its metrics files and corner slack report

proc read_report_text {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The flow writes each metrics file as one flat JSON object, a pair a line.
# A key may come twice (the router checks antennas twice), and then the
# later value holds.
proc read_metrics {path} {
    set metrics [dict create]
    set state start
    set number 0
    foreach line [split [read_report_text $path "metrics file"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$state eq "start" && $line eq "\{"} {
            set state pairs
        } elseif {$state eq "pairs" && $line eq "\}"} {
            set state end
        } elseif {$state eq "pairs" && [regexp {^"([^"]+)"\s*:\s*("[^"]*"|[^",\s]+)\s*,?$} $line -> key value]} {
            dict set metrics $key $value
        } else {
            error "$path line $number: unparsed '$line'"
        }
    }
    if {$state ne "end"} {
        error "$path holds no complete metrics object"
    }
    return $metrics
}

proc metric_count {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is entier -strict $value] || $value < 0} {
        error "$path: $key is '$value', not a count"
    }
    return $value
}

# KLayout's DRC count is one number alone
proc read_drc_count {path} {
    set text [string trim [read_report_text $path "DRC count"]]
    if {![string is entier -strict $text] || $text < 0} {
        error "$path holds '$text', not a count"
    }
    return $text
}

# A slack of 1e30 is the timer's answer where no path was timed.
proc slack_value {text path number} {
    if {![string is double -strict $text] || [catch {expr {abs($text) < 1e29}} timed] || !$timed} {
        error "$path line $number: slack '$text' is not a finite number of a timed path"
    }
    return $text
}

# Lines "corner NAME setup_ns S hold_ns H", one for each corner
proc read_corner_slack {path} {
    set corners [dict create]
    set number 0
    foreach line [split [read_report_text $path "corner slack report"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^corner (\S+) setup_ns (\S+) hold_ns (\S+)$} $line -> corner setup hold]} {
            error "$path line $number: unparsed '$line'"
        }
        if {[dict exists $corners $corner]} {
            error "$path line $number: corner $corner again"
        }
        dict set corners $corner setup [slack_value $setup $path $number]
        dict set corners $corner hold [slack_value $hold $path $number]
    }
    foreach corner {slow fast} {
        if {![dict exists $corners $corner]} {
            error "$path has no line for the $corner corner"
        }
    }
    return $corners
}

# violations: the detailed router's DRC markers after its last iteration,
# nets that break the antenna rule after routing, the final report's max
# slew, max capacitance, max fanout, setup and hold violations over every
# corner, and KLayout's DRC errors in the final GDS, summed. The slacks are
# the worst over every corner.
proc flow_figures {route_path final_path drc_path slack_path} {
    set violations 0
    set route [read_metrics $route_path]
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        incr violations [metric_count $route $key $route_path]
    }
    set final [read_metrics $final_path]
    foreach key {max_slew max_cap max_fanout setup_violation_count hold_violation_count} {
        incr violations [metric_count $final finish__timing__drv__$key $final_path]
    }
    incr violations [read_drc_count $drc_path]

    set corners [read_corner_slack $slack_path]
    set setup {}
    set hold {}
    dict for {corner slack} $corners {
        lappend setup [dict get $slack setup]
        lappend hold [dict get $slack hold]
    }
    return [dict create violations $violations \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] hold_slack_ns [tcl::mathfunc::min {*}$hold]]
}
