# Sizing-rule checker: the expanded listing and the operating-point tables

# Operating-point tables, each at its own trim code. A lone table may go
# without a code; several must each name theirs.
proc read_tables {} {
    global option
    if {[llength $option(op)] == 0} {
        set option(op) op.txt
    }
    set option(tables) {}
    foreach value $option(op) {
        set code ""
        set path $value
        if {[regexp {^([^=]*)=(.*)$} $value -> given path]} {
            if {![regexp {^[-+]?[0-9]+$} $given]} {
                fail "-op $value: the trim code '$given' is not an integer\n[usage]"
            }
            if {$path eq ""} {
                fail "-op $value names no file\n[usage]"
            }
            scan $given %d code
            if {$code > 0} {
                set code +$code
            }
        } elseif {[llength $option(op)] > 1} {
            fail "-op $value has no trim code, which every table needs when there are several\n[usage]"
        }
        set path [in_run_folder $path]
        if {[info exists seen(code,$code)]} {
            fail "trim code $code is given twice"
        }
        if {[info exists seen(path,$path)]} {
            fail "operating-point file '$path' is given twice"
        }
        set seen(code,$code) 1
        set seen(path,$path) 1
        lappend option(tables) [list $code $path]
    }
}

proc at_code {code} {
    expr {$code eq "" ? "" : " at code $code"}
}

proc open_input {path what {code ""}} {
    if {![file exists $path]} {
        fail "$what file '$path'[at_code $code] is missing"
    }
    if {[file size $path] == 0} {
        fail "$what file '$path'[at_code $code] is empty"
    }
    return [open $path r]
}

# Expanded listing

proc read_listing {path} {
    global device model_type connected resistor dc_attached
    set channel [open_input $path listing]
    set number 0
    set count 0
    set resistor(names) {}
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*[0-9]+ : (.*)$} $line -> card]} {
            # The title line is the only unnumbered line ngspice writes.
            if {$number == 1} {
                continue
            }
            close $channel
            fail "$path line $number: not a numbered listing line: '[clip $line]'"
        }
        set first [string index $card 0]
        if {$first eq "."} {
            if {[regexp -nocase {^\.model\s+(\S+)\s+(\S+)} [string range $card 0 400] -> name type]} {
                set base [string tolower $name]
                regsub {\.[0-9]+$} $base {} base
                set model_type($base) [string tolower $type]
            } elseif {[regexp -nocase {^\.model} $card]} {
                close $channel
                fail "$path line $number: model card without a name and type"
            }
            continue
        }
        if {[string tolower $first] ne "m"} {
            set words [regexp -all -inline {\S+} [string tolower [string range $card 0 400]]]
            foreach token [lrange $words 1 4] {
                set connected($token) 1
            }
            # Resistors are kept for the gate-line joins. Capacitors carry
            # no DC current; every other element may, on any of its nodes.
            switch -- [string tolower $first] {
                r {
                    if {[llength $words] < 3} {
                        close $channel
                        fail "$path line $number: resistor card with fewer than two nodes: '[clip $line]'"
                    }
                    lappend resistor(names) [lindex $words 0]
                    set resistor([lindex $words 0],nodes) [lrange $words 1 2]
                }
                c {}
                default {
                    foreach token [lrange $words 1 4] {
                        if {[string first = $token] < 0} {
                            set dc_attached($token) 1
                        }
                    }
                }
            }
            continue
        }

        regsub -all {\s*=\s*} [string tolower $card] {=} card
        set tokens [regexp -all -inline {\S+} $card]
        if {[llength $tokens] < 6} {
            close $channel
            fail "$path line $number: MOSFET card with fewer than four nodes and a model: '[clip $line]'"
        }
        lassign $tokens name drain gate source bulk model
        foreach token [list $drain $gate $source $bulk $model] {
            if {[string first = $token] >= 0} {
                close $channel
                fail "$path line $number: MOSFET card with fewer than four nodes and a model: '[clip $line]'"
            }
        }
        array unset parameter
        foreach token [lrange $tokens 6 end] {
            if {![regexp {^([a-z_][a-z0-9_]*)=(.+)$} $token -> key value] || ![is_number $value]} {
                close $channel
                fail "$path line $number: cannot read parameter '$token' of $name"
            }
            set parameter($key) $value
        }
        foreach key {l w} {
            if {![info exists parameter($key)]} {
                close $channel
                fail "$path line $number: $name has no $key"
            }
        }
        if {[info exists device($name,d)]} {
            close $channel
            fail "$path line $number: device $name appears twice"
        }
        foreach key {d g s b} net [list $drain $gate $source $bulk] {
            set device($name,$key) $net
        }
        set device($name,model) $model
        set device($name,l) $parameter(l)
        set device($name,w) $parameter(w)
        lappend device(names) $name
        incr count
    }
    close $channel
    if {$count == 0} {
        fail "$path holds no MOSFET"
    }
}

# Operating-point table written by 'set altshow' and 'show m : ...'

proc read_op {path code} {
    global point
    set required {vds vgs vth vdsat id}
    set channel [open_input $path operating-point $code]
    set number 0
    set current ""
    set names {}
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^(\S+):\s*$} $line -> name]} {
            set name [string tolower $name]
            if {[info exists point($name,seen)]} {
                close $channel
                fail "$path line $number: device $name appears twice"
            }
            set point($name,seen) 1
            lappend names $name
            set current $name
            continue
        }
        if {$current eq ""} {
            close $channel
            fail "$path line $number: cannot parse '[clip $line]' before the first device"
        }
        if {[regexp {^\s*model\s*=\s*(\S+)\s*$} $line -> model]} {
            set point($current,model) [string tolower $model]
            continue
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)\s*$} $line -> key value] && [is_number $value]} {
            set point($current,[string tolower $key]) $value
            continue
        }
        close $channel
        fail "$path line $number: cannot parse '[clip $line]'"
    }
    close $channel
    if {[llength $names] == 0} {
        fail "$path holds no device"
    }
    foreach name $names {
        foreach key $required {
            if {![info exists point($name,$key)]} {
                fail "$path: device $name has no $key"
            }
        }
    }
    set point(names) $names
}

proc match_inputs {path} {
    global device point option
    foreach name $device(names) {
        if {![info exists point($name,seen)]} {
            fail "device $name of the listing has no operating point in $path"
        }
    }
    foreach name $point(names) {
        if {![info exists device($name,d)]} {
            fail "device $name of $path is not in the listing $option(listing)"
        }
        if {[info exists point($name,model)]} {
            set base $point($name,model)
            regsub {\.[0-9]+$} $base {} base
            if {$base ne $device($name,model)} {
                fail "$path gives model $point($name,model) for $name, the listing $device($name,model)"
            }
        }
    }
}
