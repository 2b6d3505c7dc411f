# Shared by the command benches: environment, files and ngspice runs

# The sourcing bench sets bench_name, which prefixes every error.
proc fail {message} {
    puts stderr "$::bench_name: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc need_file {path what} {
    if {![file isfile $path]} {
        fail "$what $path is missing"
    }
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Any ngspice error voids the run, but for those that match a pattern of
# `expected` (measures that may find no edge). Its notes go to stderr
# unbuffered and can land inside a printed line, so stderr is kept apart.
proc run_deck {folder name text {expected {}}} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set errors [file join $folder $name.err]
    write_file $deck $text
    if {[catch {exec ngspice -b $deck > $log 2> $errors} message]} {
        fail "ngspice failed on $name.sp ($message); see $log and $errors"
    }
    set output [read_file $log]
    foreach line [split "$output\n[read_file $errors]" \n] {
        if {[regexp {^\s*(Error|Fatal)\y} $line]} {
            set allowed 0
            foreach pattern $expected {
                if {[regexp $pattern $line]} {
                    set allowed 1
                }
            }
            if {$allowed} {
                continue
            }
            fail "ngspice reported '[string trim $line]' in $name.sp; see $log and $errors"
        }
    }
    return $output
}

# The benches that time an edge run with these tolerances. At the default
# reltol, halving the time step moved a starved output edge by up to 16%;
# at the default trtol, the Schmitt trigger's edges moved the low-power
# 20 mV delays by up to 3%.
proc time_options {} {
    return ".option reltol=1e-4 trtol=1"
}

# One cell of the kit's standard-cell SPICE library, written into the run
# folder. Loading the whole library costs ngspice 0.6 s a run in expansion.
proc kit_cell {folder cell} {
    set library [need_file [file join [need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
        "kit cell library"]
    set lines {}
    set inside 0
    foreach line [split [read_file $library] \n] {
        if {[regexp "^\\.subckt $cell\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp {^\.ends} $line]} {
                break
            }
        }
    }
    if {[llength $lines] == 0 || ![regexp {^\.ends} [lindex $lines end]]} {
        fail "no complete subcircuit $cell in $library"
    }
    set path [file join $folder $cell.spice]
    write_file $path [join $lines \n]
    return $path
}

# The comparator, its load, supplies and clamped bias reference, and the FAST
# and HYST pins through kit buffers, as every bench has them. The comparator
# comes first, so a sample draws its mismatch as in every other bench.
proc comparator_surroundings {vdd fast {hyst 0}} {
    if {$hyst ni {0 1 2 3}} {
        error "HYST setting '$hyst' is not 0, 1, 2 or 3"
    }
    return "xdut vdd 0 inp inn ibias fast trim4 trim3 trim2 trim1 trim0 center hyst1 hyst0 out comparator
xload out 0 0 bench bench load sky130_fd_sc_hd__buf_1

vdd vdd 0 $vdd
vbench bench 0 $vdd
ibias bench ibias dc 1u
dclamp ibias vdd clampdiode
.model clampdiode d is=1e-14
vfast fastsrc 0 [expr {$fast * $vdd}]
xdrvfast fastsrc 0 0 bench bench fast sky130_fd_sc_hd__buf_1
vhyst1 hyst1src 0 [expr {($hyst >> 1) * $vdd}]
vhyst0 hyst0src 0 [expr {($hyst & 1) * $vdd}]
xdrvh1 hyst1src 0 0 bench bench hyst1 sky130_fd_sc_hd__buf_1
xdrvh0 hyst0src 0 0 bench bench hyst0 sky130_fd_sc_hd__buf_1"
}

# trim code 0 with the half-step unit off, through kit cells
proc trim_pins_low {} {
    return "vlow low 0 0
xdrvt4 low 0 0 bench bench trim4 sky130_fd_sc_hd__buf_1
xdrvt3 low 0 0 bench bench trim3 sky130_fd_sc_hd__buf_1
xdrvt2 low 0 0 bench bench trim2 sky130_fd_sc_hd__buf_1
xdrvt1 low 0 0 bench bench trim1 sky130_fd_sc_hd__buf_1
xdrvt0 low 0 0 bench bench trim0 sky130_fd_sc_hd__buf_1
xdrvc low 0 0 bench bench center sky130_fd_sc_hd__buf_1"
}
