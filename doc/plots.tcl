#!/usr/bin/env tclsh
# Tables of the datasheet plots at tt, drawn by doc/plots/*.gp (make plots)

set root [file normalize [file join [file dirname [info script]] ..]]
set bench_name plots
source [file join $root bench command.tcl]
source [file join $root bench measure.tcl]
source [file join $root tests common.tcl]
source [file join $root doc plots readings.tcl]

if {[llength $argv] != 2 || [lindex $argv 0] ne "-build"} {
    puts stderr "usage: tclsh doc/plots.tcl -build FOLDER"
    exit 2
}
set build [file normalize [lindex $argv 1]]
set work [file join $build plots]
file mkdir $work

# tt, every block extracted from its layout
set vdd 1.8
set cm 0.3
set header [file join $work header.spice]
set reason [write_model_header $header]
if {$reason ne ""} {
    fail $reason
}
set netlists {}
foreach cell {bias core second_stage output_buffer} {
    lappend netlists [need_file [file join $work extracted $cell.spice] "extracted $cell (make plots extracts it)"]
}
lappend netlists [need_file [file join $root spice comparator.spice] "top-level netlist"]
lappend netlists [kit_cell $work sky130_fd_sc_hd__buf_1]

# A reading that fails ends the run with its reason
proc reading {what script} {
    if {[catch {uplevel 1 $script} result]} {
        fail "$what: $result"
    }
    return $result
}

write_file [file join $work .spiceinit] "set num_threads=1\nset ngbehavior=hsa"
set env(SPICE_USERINIT_DIR) $work

# Comparator and its surroundings, trim pins through kit buffers
proc circuit {title fast code {hyst 0}} {
    global header netlists vdd
    set text "* $title\n.include $header\n"
    foreach netlist $netlists {
        append text ".include $netlist\n"
    }
    append text ".temp 27\n[time_options]\n\n[comparator_surroundings $vdd $fast $hyst]\n"
    foreach bit {4 3 2 1 0} level [code_levels $code] {
        append text "vtrim$bit trimsrc$bit 0 [expr {$level*$vdd}]\n"
        append text "xdrvt$bit trimsrc$bit 0 0 bench bench trim$bit sky130_fd_sc_hd__buf_1\n"
    }
    append text "vlow low 0 0\nxdrvc low 0 0 bench bench center sky130_fd_sc_hd__buf_1\n"
    return $text
}

# INP = INN + trip point + step, with the benches' servo
proc inputs {step} {
    global cm vdd
    return "vinn innsrc 0 $cm
vtrip tripsrc innsrc dc 0
eservo servo tripsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 [expr {$vdd/2}]
vstep inpsrc servo $step
rinn innsrc inn 1k
rinp inpsrc inp 1k
"
}

# Trip point held, servo opened
set servo_open {op
let mid_error = abs(v(xdut.xbuffer.mid) - half)
let trip = v(servo) - v(tripsrc)
let trip_mv = trip*1000
echo "mid_error_p0 = $&mid_error"
echo "trip_p0 = $&trip_mv"
alter eservo gain=0
alter vtrip dc = $&trip}

set modes {1 fast 0 low_power}

# Delay against overdrive, each decision from 100 mV on the other side as
# in the delay bench, both edges. A unit is 1 us in fast mode and 20 times
# longer in low power. The other side is held 2 units, an overdrive 1.
set overdrives {0.4 0.8 1.5 3 5 10 20 50 100}
foreach {fast mode} $modes {
    set unit [expr {$fast ? 1e-6 : 20e-6}]
    set segments {}
    foreach overdrive $overdrives {
        set volts [expr {$overdrive*1e-3}]
        lappend segments -0.1 2 - $volts 1 rise 0.1 2 - -$volts 1 fall
    }
    set points {}
    set measures {}
    set time 0
    set index 0
    foreach {level length edge} $segments {
        if {$time == 0} {
            lappend points 0 $level
        } else {
            lappend points $time [lindex $points end] [expr {$time + 1e-9}] $level
        }
        if {$edge ne "-"} {
            lappend measures ".meas tran ${edge}_[expr {$index/4}] trig at=[expr {$time + 0.5e-9}] targ v(out) val=[expr {$vdd/2}] td=$time $edge=1"
        }
        set time [expr {$time + $length*$unit}]
        incr index
    }
    set text [circuit "delay against overdrive, $mode" $fast 0]
    set pwl {}
    foreach {point level} $points {
        append pwl "\n+ $point $level"
    }
    append text [inputs "dc 0 pwl($pwl)"]
    append text "\n[join $measures \n]\n.csparam half=[expr {$vdd/2}]\n.control\n$servo_open\n"
    append text "tran [expr {$unit/500}] $time\nquit\n.endc\n.end\n"
    set log [run_deck $work delay_$mode $text]
    reading "delay, $mode" {
        held_trip $log p0
        set index 0
        foreach overdrive $overdrives {
            lappend delay($fast) [decision_delays $log $index $unit]
            incr index
        }
    }
}
set rows {}
foreach overdrive $overdrives fast_edges $delay(1) low_edges $delay(0) {
    set row [list $overdrive]
    foreach value [concat $fast_edges $low_edges] {
        lappend row [format %.4g [expr {$value*1e9}]]
    }
    lappend rows $row
}
write_table [file join $work delay.dat] {overdrive_mv fast_rise_ns fast_fall_ns fast_ns low_power_rise_ns low_power_fall_ns low_power_ns} $rows

# Trip point against trim code, one operating point a code. Every plot is
# destroyed first, so that an operating point that fails leaves no vectors
# to be read in its place.
set codes {}
for {set code -15} {$code <= 15} {incr code} {
    lappend codes $code
}
foreach {fast mode} $modes {
    set text [circuit "trip point against trim code, $mode" $fast 0]
    append text [inputs 0]
    append text ".csparam half=[expr {$vdd/2}]\n.control\n"
    foreach code $codes {
        set label [code_label $code]
        foreach bit {4 3 2 1 0} level [code_levels $code] {
            append text "alter vtrim$bit dc = [expr {$level*$vdd}]\n"
        }
        append text "destroy all
op
let mid_error = abs(v(xdut.xbuffer.mid) - half)
let trip_mv = (v(inpsrc) - v(innsrc))*1000
echo \"mid_error_$label = \$&mid_error\"
echo \"trip_$label = \$&trip_mv\"
"
    }
    append text "quit\n.endc\n.end\n"
    set log [run_deck $work trim_$mode $text]
    reading "trip points, $mode" {
        foreach code $codes {
            lappend trim($fast) [held_trip $log [code_label $code]]
        }
    }
}
set rows {}
foreach code $codes fast_mv $trim(1) low_mv $trim(0) {
    lappend rows [list $code [format %.4g $fast_mv] [format %.4g $low_mv]]
}
write_table [file join $work trim.dat] {code fast_mv low_power_mv} $rows

# Supply current of the comparator alone (the pin drivers and the load run
# from their own supply) against the input, swept through the trip point
# at 0.3 V common mode by DC sweeps: coarse over +-50 mV and fine over
# +-1 mV. ngspice solves every point of a DC sweep from scratch in its
# HSPICE mode (about 0.5 s each), so the sweeps keep to few points.
set sweeps {coarse {-0.05 0.05 0.005} 21 fine {-0.001 0.001 0.00005} 41}
foreach {fast mode} $modes {
    set text [circuit "supply current against input, $mode" $fast 0]
    append text [inputs 0]
    append text ".csparam half=[expr {$vdd/2}]\n.control\nset wr_singlescale\nset wr_vecnames\n$servo_open\n"
    foreach {name range count} $sweeps {
        set table [file join $work supply_${mode}_$name.txt]
        file delete $table
        append text "dc vstep $range
let supply = vdd#branch
let mid = v(xdut.xbuffer.mid)
let level = v(out)
wrdata $table supply mid level
"
    }
    append text "quit\n.endc\n.end\n"
    set log [run_deck $work supply_$mode $text]
    reading "supply, $mode" {
        held_trip $log p0
    }
    set points {}
    foreach {name range count} $sweeps {
        reading "supply, $mode, $name sweep" {
            set columns [read_table [file join $work supply_${mode}_$name.txt] {supply mid level} $count]
            lappend points {*}[supply_curve $columns $vdd]
        }
    }
    foreach {offset current} $points {
        dict set supply($fast) [expr {round(1000*$offset)}] $current
    }
}
set rows {}
foreach microvolts [lsort -integer [dict keys $supply(1)]] {
    lappend rows [list [format %.3f [expr {$microvolts/1000.0}]] \
        [format %.4g [dict get $supply(1) $microvolts]] [format %.4g [dict get $supply(0) $microvolts]]]
}
write_table [file join $work supply.dat] {input_mv fast_ua low_power_ua} $rows
# OUT against a slow triangle at each HYST setting, fast mode: the input
# rises from 30 mV below the trip point with HYST at 00 to 30 mV above it
# and falls back, at 0.5 mV a microsecond. The trip point is found with
# HYST at 00, because a servo around the hysteresis has no settled point.
set triangle_points 1201
set blocks {}
foreach hyst {0 1 2 3} {
    set text [circuit "OUT against a triangle, HYST $hyst" 1 0 $hyst]
    append text [inputs "dc 0 pwl(0 -0.03 120u 0.03 240u -0.03)"]
    set table [file join $work hysteresis_$hyst.txt]
    file delete $table
    append text ".csparam half=[expr {$vdd/2}]\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append text "alter vhyst1 dc = 0\nalter vhyst0 dc = 0\n$servo_open\n"
    append text "alter vhyst1 dc = [expr {($hyst >> 1)*$vdd}]\nalter vhyst0 dc = [expr {($hyst & 1)*$vdd}]\n"
    append text "tran 0.2u 240u 0 0.2u
linearize v(inpsrc) v(servo) v(out)
let input_mv = (v(inpsrc) - v(servo))*1000
let level = v(out)
wrdata $table input_mv level
quit\n.endc\n.end\n"
    set log [run_deck $work hysteresis_$hyst $text]
    reading "triangle, HYST $hyst" {
        held_trip $log p0
        set columns [read_table $table {input_mv level} $triangle_points]
    }
    set rows {}
    foreach input [lindex $columns 1] level [lindex $columns 2] {
        lappend rows [list [format %.4g $input] [format %.4g $level]]
    }
    lappend blocks $rows
}
set channel [open [file join $work hysteresis.dat] w]
puts $channel "# input_mv out_v, one block for each HYST setting 00, 01, 10, 11"
foreach rows $blocks {
    foreach row $rows {
        puts $channel [join $row " "]
    }
    puts $channel "\n"
}
close $channel
puts "plots: wrote delay.dat, trim.dat, supply.dat and hysteresis.dat in $work"
