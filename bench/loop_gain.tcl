# Loop gain of the output clamp loop: probe insertion, Tian's method, margins and the sensitivity peak

# Complex numbers as {re im}

proc complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc complex_sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc complex_scale {a k} {
    lassign $a ar ai
    return [list [expr {$k*$ar}] [expr {$k*$ai}]]
}

proc complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br*$br + $bi*$bi}]
    if {$size == 0} {
        error "division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$size}] [expr {($ai*$br - $ar*$bi)/$size}]]
}

# SPICE statements

# Logical statements of a netlist: {first last text} with first and last the
# physical line numbers, continuation lines joined and comments left out.
proc spice_statements {text} {
    set statements {}
    set number -1
    foreach line [split $text \n] {
        incr number
        set line [string trimright [regsub {\s;.*$} $line {}]]
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "line [expr {$number + 1}] continues no statement"
            }
            lassign [lindex $statements end] first last body
            lset statements end [list $first $number "$body [string trim [string range $line 1 end]]"]
            continue
        }
        lappend statements [list $number $number [string trim $line]]
    }
    return $statements
}

# Name, nodes and model or subcircuit of an instance: the words before its
# first parameter.
proc instance_words {statement} {
    set words [regexp -all -inline {\S+} $statement]
    set end [llength $words]
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[string first = $word] >= 0 || [string match {'*} $word] || [string match "\{*" $word]
                || [string equal -nocase $word params:]} {
            set end [expr {[string index $word 0] eq "=" ? $index - 1 : $index}]
            break
        }
    }
    return [lrange $words 0 [expr {$end - 1}]]
}

# Nets that are pieces of one net: NET, or NET__N as split by extraction
proc same_net {node net} {
    return [regexp -nocase "^[string map {\[ \\\[ \] \\\]} $net](__\\w+)?\$" $node]
}

# The upper clamp: every NMOS of one subcircuit with its gate and one of
# drain and source on the subcircuit's OUTA port. Fingers may be split over
# several devices, and extraction may swap drain and source, so each device
# only has to share the other terminal. Returns a dict of subckt, node (the
# other terminal's net), names, statements (indices in spice_statements) and
# terminals (the other terminal's position in each).
proc find_clamp {text} {
    set statements [spice_statements $text]
    set found {}
    set subckt ""
    set index -1
    foreach statement $statements {
        incr index
        set body [lindex $statement 2]
        if {[regexp -nocase {^\.subckt\s} $body]} {
            set words [instance_words $body]
            set subckt [lindex $words 1]
            set ports [lrange $words 2 end]
            set outa [lsearch -inline -nocase -exact $ports OUTA]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $body]} {
            set subckt ""
            continue
        }
        if {$subckt eq "" || $outa eq "" || ![regexp -nocase {^[mx]} $body]} {
            continue
        }
        set words [instance_words $body]
        if {[llength $words] != 6 || ![regexp -nocase {nfet|nmos} [lindex $words end]]} {
            continue
        }
        lassign $words name drain gate source
        if {![same_net $gate $outa]} {
            continue
        }
        set drain_on [same_net $drain $outa]
        set source_on [same_net $source $outa]
        if {$drain_on == $source_on} {
            continue
        }
        set terminal [expr {$drain_on ? 3 : 1}]
        dict lappend found $subckt [list $index $name $terminal [lindex $words $terminal]]
    }

    if {[dict size $found] == 0} {
        error "no NMOS with drain and gate on an OUTA port was found in the netlist"
    }
    if {[dict size $found] > 1} {
        error "clamp-like devices were found in several subcircuits: [dict keys $found]"
    }
    set subckt [lindex [dict keys $found] 0]
    set devices [dict get $found $subckt]
    set nodes [lsort -unique -nocase [lmap device $devices {lindex $device 3}]]
    if {[llength $nodes] > 1} {
        error "the clamp devices of $subckt have their other terminal on different nets: $nodes"
    }
    return [dict create subckt $subckt node [lindex $nodes 0] \
        names [lmap device $devices {lindex $device 1}] \
        statements [lmap device $devices {lindex $device 0}] \
        terminals [lmap device $devices {lindex $device 2}]]
}

# Number of instances of a subcircuit in one or more netlists
proc count_instances {texts subckt} {
    set count 0
    foreach text $texts {
        foreach statement [spice_statements $text] {
            set body [lindex $statement 2]
            if {[regexp -nocase {^x} $body]
                    && [string equal -nocase [lindex [instance_words $body] end] $subckt]} {
                incr count
            }
        }
    }
    return $count
}

# Copy of the netlist with the clamp's source (drain, where extraction
# swapped them) moved to the global node stability_x, and stability_y
# tied to its old net, so that the probe can sit at the top level.
proc insert_probe {text clamp} {
    set statements [spice_statements $text]
    set lines [split $text \n]
    set replaced [dict create]
    foreach index [dict get $clamp statements] terminal [dict get $clamp terminals] {
        lassign [lindex $statements $index] first last body
        set words [instance_words $body]
        regexp {^\s*(?:\S+\s+){6}(.*)$} "$body " -> rest
        set words [lreplace $words $terminal $terminal stability_x]
        dict set replaced $first [list $last "[join $words] [string trim $rest]"]
    }

    set subckt [dict get $clamp subckt]
    set inside 0
    set output {".global stability_x stability_y"}
    for {set number 0} {$number < [llength $lines]} {incr number} {
        set line [lindex $lines $number]
        if {[dict exists $replaced $number]} {
            lassign [dict get $replaced $number] last statement
            lappend output $statement
            set number $last
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $subckt]
        }
        if {$inside && [regexp -nocase {^\s*\.ends\M} $line]} {
            lappend output "vstability_link stability_y [dict get $clamp node] 0"
            set inside 0
        }
        lappend output $line
    }
    return [join $output \n]
}

# Probe and runs

# Tian's probe: 0 V in series from stability_x (the clamp side) to
# stability_y, and a current source into stability_x.
proc probe_elements {} {
    return "vstability stability_x stability_y dc 0 ac 0
istability 0 stability_x dc 0 ac 0"
}

# Control lines of the two AC runs: voltage injection, then current
# injection, both written to one file. The plots are named as ngspice
# numbers them, which depends on the analyses before.
proc probe_runs {file start stop per_decade} {
    return "alter istability acmag=0
alter vstability acmag=1
ac dec $per_decade $start $stop
set voltage_run = \$curplot
alter vstability acmag=0
alter istability acmag=1
ac dec $per_decade $start $stop
set current_run = \$curplot
set wr_singlescale
set wr_vecnames
wrdata $file {\$voltage_run}.v(stability_x) {\$voltage_run}.i(vstability) {\$current_run}.v(stability_x) {\$current_run}.i(vstability)"
}

# Rows {frequency v1 i1 v2 i2} of a file written by probe_runs
proc read_probe_file {path} {
    if {![file isfile $path]} {
        error "probe data $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set pattern {^frequency (\S+)\.v\(stability_x\) \1\.v\(stability_x\) \1\.i\(vstability\) \1\.i\(vstability\) (\S+)\.v\(stability_x\) \2\.v\(stability_x\) \2\.i\(vstability\) \2\.i\(vstability\)$}
    if {![regexp $pattern [join $header] -> voltage_run current_run] || $voltage_run eq $current_run} {
        error "$path: the header '[string trim [lindex $lines 0]]' is not that of the two probe runs"
    }

    set rows {}
    set previous ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 9} {
            error "$path line $number: 9 columns expected, found [llength $values]"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "$path line $number: '$value' is not a finite number"
            }
        }
        lassign $values frequency v1r v1i i1r i1i v2r v2i i2r i2i
        if {$frequency <= 0 || ($previous ne "" && $frequency <= $previous)} {
            error "$path line $number: frequency $frequency does not rise"
        }
        set previous $frequency
        lappend rows [list $frequency [list $v1r $v1i] [list $i1r $i1i] [list $v2r $v2i] [list $i2r $i2i]]
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] frequencies, too few for a sweep"
    }
    return $rows
}

# Tian's combination, after "Striving for small-signal stability" (Tian,
# Visvanathan, Hantgan and Kundert). With v = V(stability_x), i =
# I(vstability) as ngspice gives it (into the + node), run 1 the voltage and
# run 2 the current injection:
#   D = 2(i1 v2 - v1 i2) + v1 + i2,   T = -1/(1 - 1/D) = D/(1 - D)
# T is positive at low frequency for negative feedback, and the closed loop
# goes as 1/(1 + T). Returns rows {frequency re im}.
proc tian_loop_gain {rows} {
    set response {}
    foreach row $rows {
        lassign $row frequency v1 i1 v2 i2
        set cross [complex_sub [complex_mul $i1 $v2] [complex_mul $v1 $i2]]
        set d [complex_add [complex_add [complex_scale $cross 2] $v1] $i2]
        if {[catch {complex_div $d [complex_sub {1 0} $d]} gain]} {
            error "the loop gain is unbounded at [format %.4g $frequency] Hz"
        }
        lappend response [list $frequency {*}$gain]
    }
    return $response
}

# Magnitudes and phases in degrees of a loop gain {frequency re im}, the
# phase unwrapped from the lowest frequency
proc polar {response} {
    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    foreach row $response {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "the loop gain is zero at [format %.4g $frequency] Hz"
        }
        set phase [expr {atan2($im, $re)*180/$pi}]
        if {[llength $phases] > 0} {
            set phase [expr {$phase - 360*round(($phase - [lindex $phases end])/360.0)}]
        }
        lappend magnitudes $magnitude
        lappend phases $phase
    }
    return [list $magnitudes $phases]
}

# Unity crossings of a loop gain {frequency re im}: at each, the frequency
# and the phase margin, 180 degrees plus the phase unwrapped from the lowest
# frequency. The list is empty where |T| never crosses unity.
proc unity_crossings {response} {
    lassign [polar $response] magnitudes phases

    # A loop gain that starts negative is positive feedback, or a probe
    # turned round; its margin would read near 0 or 360 degrees.
    set low_phase [lindex $phases 0]
    if {abs($low_phase) > 90} {
        error "the loop gain starts at [format %.1f $low_phase] degrees, which is positive feedback"
    }

    set crossings {}
    for {set index 1} {$index < [llength $response]} {incr index} {
        set before [lindex $magnitudes $index-1]
        set after [lindex $magnitudes $index]
        if {($before >= 1) == ($after >= 1)} {
            continue
        }
        set low [lindex $response $index-1 0]
        set high [lindex $response $index 0]
        set share [expr {log($before)/(log($before) - log($after))}]
        set frequency [expr {$low*pow($high/$low, $share)}]
        set phase [expr {[lindex $phases $index-1] + $share*([lindex $phases $index] - [lindex $phases $index-1])}]
        lappend crossings [list $frequency [expr {180 + $phase}]]
    }
    return $crossings
}

# Phase margin of a loop gain {frequency re im}: the worst of its unity
# crossings. Returns a dict with phase_margin_deg, unity_hz (of the worst
# crossing), crossings and low_gain (|T| at the lowest frequency).
proc phase_margin {response} {
    lassign [polar $response] magnitudes
    set crossings [unity_crossings $response]
    set first [format %.4g [lindex $response 0 0]]
    set last [format %.4g [lindex $response end 0]]
    if {[llength $crossings] == 0} {
        set sorted [lsort -real $magnitudes]
        if {[lindex $magnitudes 0] < 1} {
            set peak [lindex $sorted end]
            set where [lindex $response [lsearch -exact -real $magnitudes $peak] 0]
            error "the loop gain stays below unity from $first to $last Hz, at most [format %.4g $peak] at [format %.4g $where] Hz"
        }
        set least [lindex $sorted 0]
        set where [lindex $response [lsearch -exact -real $magnitudes $least] 0]
        error "the loop gain stays above unity from $first to $last Hz, at least [format %.4g $least] at [format %.4g $where] Hz"
    }
    if {[lindex $magnitudes end] >= 1} {
        error "the loop gain is still [format %.4g [lindex $magnitudes end]] at $last Hz, the end of the sweep"
    }

    lassign [lindex [lsort -real -index 1 $crossings] 0] frequency margin
    return [dict create phase_margin_deg $margin unity_hz $frequency crossings $crossings low_gain [lindex $magnitudes 0]]
}

# Peak over the sweep of the sensitivity 1/|1 + T| of a loop gain
# {frequency re im}, defined whether or not |T| crosses unity. The sweep must
# reach where |T| has fallen below top_gain, or a peak beyond it is missed.
# Returns a dict with peak, peak_hz and top_gain (|T| at the top).
proc sensitivity_peak {response {top_gain 0.05}} {
    lassign [polar $response] magnitudes
    set top [lindex $magnitudes end]
    if {$top >= $top_gain} {
        error "the loop gain is still [format %.4g $top] at [format %.4g [lindex $response end 0]] Hz, the end of the sweep, not below $top_gain"
    }
    set peak 0
    set peak_hz 0
    foreach row $response {
        lassign $row frequency re im
        set distance [expr {hypot(1 + $re, $im)}]
        if {$distance == 0} {
            error "1 + T is zero at [format %.4g $frequency] Hz"
        }
        if {1/$distance > $peak} {
            set peak [expr {1/$distance}]
            set peak_hz $frequency
        }
    }
    return [dict create peak $peak peak_hz $peak_hz top_gain $top]
}

# The entry with the largest sensitivity peak of several, each
# {overdrive_mv sensitivity ...} with sensitivity a dict from
# sensitivity_peak; anything after it in an entry is returned with it
proc worst_overdrive {entries} {
    if {[llength $entries] == 0} {
        error "no overdrive was measured"
    }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get [lindex $entry 1] peak] > [dict get [lindex $worst 1] peak]} {
            set worst $entry
        }
    }
    return $worst
}

# Gain margin of a loop gain {frequency re im}: where the phase, unwrapped
# from the lowest frequency, first falls through -180 degrees, the loop gain
# in dB below unity. Returns a dict with gain_margin_db and phase_hz.
proc gain_margin {response} {
    lassign [polar $response] magnitudes phases
    for {set index 1} {$index < [llength $response]} {incr index} {
        set low_phase [lindex $phases $index-1]
        set phase [lindex $phases $index]
        if {$low_phase > -180 && $phase <= -180} {
            set low [lindex $response $index-1 0]
            set frequency [lindex $response $index 0]
            set low_magnitude [lindex $magnitudes $index-1]
            set magnitude [lindex $magnitudes $index]
            set share [expr {($low_phase + 180)/($low_phase - $phase)}]
            set at [expr {$low*pow($frequency/$low, $share)}]
            set gain [expr {$low_magnitude*pow($magnitude/$low_magnitude, $share)}]
            return [dict create gain_margin_db [expr {-20*log10($gain)}] phase_hz $at]
        }
    }
    error "the phase of the loop gain never reaches -180 degrees up to [format %.4g [lindex $response end 0]] Hz"
}
