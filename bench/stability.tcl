#!/usr/bin/env tclsh
# stability: sensitivity peak of the output clamp loop with the upper clamp conducting

set here [file dirname [file normalize [info script]]]
set bench_name stability
source [file join $here command.tcl]
source [file join $here loop_gain.tcl]

# Value of "name = number" in a log, printed exactly once
proc log_value {log name} {
    set found [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)" $log]
    if {[llength $found] != 2} {
        error "the log has [expr {[llength $found]/2}] values for $name, not one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name is '$value', not a finite number"
    }
    return $value
}

# Control lines for each overdrive: INP held that far below the trip point,
# the operating point's input and clamp current, then the two probe runs.
# 10 Hz to 100 GHz, 40 points a decade.
proc overdrive_runs {folder overdrives} {
    set lines {}
    foreach overdrive $overdrives {
        set mv [format %g [expr {1000*$overdrive}]]
        lappend lines "let offset = \$trip_value/1000 - $overdrive
alter voverdrive dc=offset
op
let input_mv_$mv = (v(inpsrc) - v(innsrc))*1000
let clamp_ua_$mv = i(vstability)*1e6
print input_mv_$mv clamp_ua_$mv
[probe_runs [file join $folder probe_$mv.txt] 10 1e11 40]"
    }
    return [join $lines \n]
}

# Control lines that leave the trip point in mV in trip_value. With the
# hysteresis on, the trip point with HYST at 00 and the one in effect with
# OUT low give half the window, and the loop is judged below the far trip
# point, the falling one, where OUT is low whatever it was before.
proc trip_point {hyst half hyst1 hyst0} {
    set lost {else
  echo "servo lost: the first buffer node is $&servo_error V from mid-supply"
  quit
end}
    if {$hyst == 0} {
        return "op
let servo_error = abs(v(xdut.xbuffer.mid) - $half)
if servo_error lt 0.1
  let trip_mv = (v(inpsrc) - v(innsrc))*1000
  print trip_mv
  set trip_value = \"\$&trip_mv\"
$lost"
    }
    return "alter vhyst1 dc = 0
alter vhyst0 dc = 0
op
let servo_error = abs(v(xdut.xbuffer.mid) - $half)
if servo_error lt 0.1
  let trip00_mv = (v(inpsrc) - v(innsrc))*1000
  print trip00_mv
  set trip00 = \"\$&trip00_mv\"
$lost
alter vhyst1 dc = $hyst1
alter vhyst0 dc = $hyst0
alter rholdout resistance = 1
op
let servo_error = abs(v(xdut.xbuffer.mid) - $half)
if servo_error lt 0.1
  let rising_mv = (v(inpsrc) - v(innsrc))*1000
  print rising_mv
  let trip_mv = 2*\$trip00 - rising_mv
  print trip_mv
  set trip_value = \"\$&trip_mv\"
$lost
alter rholdout resistance = 1e12"
}

set root [file normalize [pwd]]
set folder [need SIGNOFF_DIR]
set header [need_file [need SIGNOFF_HEADER] "model header"]
set netlist [need_file [need SIGNOFF_NETLIST] "cell netlist"]
set vdd [need SIGNOFF_VDD]
set fast [need SIGNOFF_FAST]
set top [need_file [file join $root spice comparator.spice] "top-level netlist"]
set cells [kit_cell $folder sky130_fd_sc_hd__buf_1]
if {![string is double -strict $fast] || ($fast != 0 && $fast != 1)} {
    fail "SIGNOFF_FAST must be 0 or 1, not '$fast'"
}
set fast [expr {$fast == 1}]

# HYST comes from the row, 00 unless it names a setting
set hyst 0
if {[info exists env(SIGNOFF_HYST)] && $env(SIGNOFF_HYST) ne ""} {
    set hyst $env(SIGNOFF_HYST)
    if {![string is double -strict $hyst] || $hyst ni {0 1 2 3 0.0 1.0 2.0 3.0}} {
        fail "SIGNOFF_HYST must be 0, 1, 2 or 3, not '$hyst'"
    }
    set hyst [expr {int($hyst)}]
}

# The row has no common mode of its own
set cm 0.3
if {[info exists env(SIGNOFF_CM)] && $env(SIGNOFF_CM) ne ""} {
    set cm $env(SIGNOFF_CM)
}

# INP this far below the trip point drives OUTA up into the clamp. The loop
# is judged at each, because its peak moves with the clamp current.
set overdrives {0.02 0.1 0.3}

# Least clamp current that closes the loop, 1% of a folding branch
set least_clamp_ua [expr {$fast ? 0.1 : 0.005}]

# Probe at the clamp
set text [read_file $netlist]
if {[catch {find_clamp $text} clamp]} {
    fail "$clamp in $netlist"
}
set instances [count_instances [list $text [read_file $top]] [dict get $clamp subckt]]
if {$instances != 1} {
    fail "the clamp's subcircuit [dict get $clamp subckt] is placed $instances times; the probe needs exactly one"
}
set probed [file join $folder stability_cells.spice]
write_file $probed [insert_probe $text $clamp]

set log [run_deck $folder loop "* stability: loop gain of the output clamp loop
.include $header
.include $probed
.include $top
.include $cells

[comparator_surroundings $vdd $fast $hyst]
[trim_pins_low]

* servo first: INP = INN + trip point, with the first buffer node at mid-supply
vinn innsrc 0 $cm
eservo servo innsrc xdut.xbuffer.mid midsupply 1
voverdrive inpsrc servo 0
vmid midsupply 0 [expr {$vdd/2}]
rinn innsrc inn 1k
rinp inpsrc inp 1k

* Tian's probe between the clamp and its old net
[probe_elements]

* With the hysteresis on, OUT is held low while the servo finds the trip
* point in effect, where OUT rests with the first buffer node at
* mid-supply, so that Newton's trial points cannot flip the pull units'
* steering. It is let go before the loop is probed.
rholdout out outlow 1e12
voutlow outlow 0 0

.control
save xdut.xbuffer.mid inpsrc innsrc xdut.outa stability_x vstability#branch
[trip_point $hyst [expr {$vdd/2}] [expr {($hyst >> 1) * $vdd}] [expr {($hyst & 1) * $vdd}]]

* then INP held below the trip point
alter eservo gain=0
[overdrive_runs $folder $overdrives]
quit
.endc
.end"]

if {[regexp -line {^servo lost:.*$} $log lost]} {
    fail "$lost; see [file join $folder loop.log]"
}
if {[catch {log_value $log trip_mv} trip_mv]} {
    fail "trip point: $trip_mv; see [file join $folder loop.log]"
}
set measured {}
foreach overdrive $overdrives {
    set mv [format %g [expr {1000*$overdrive}]]
    foreach name {input_mv clamp_ua} {
        if {[catch {log_value $log ${name}_$mv} $name]} {
            fail "operating point $mv mV below the trip point: [set $name]; see [file join $folder loop.log]"
        }
    }
    if {abs($input_mv - ($trip_mv - $mv)) > 0.01} {
        fail "the input sits at $input_mv mV, not $mv mV below the trip point $trip_mv mV"
    }
    if {$clamp_ua < $least_clamp_ua} {
        fail "the clamp carries [format %.4g $clamp_ua] uA with the input $mv mV below the trip point, under $least_clamp_ua uA, so its loop is not closed"
    }
    if {[catch {tian_loop_gain [read_probe_file [file join $folder probe_$mv.txt]]} response]} {
        fail "loop gain at $mv mV: $response"
    }
    if {[catch {sensitivity_peak $response} sensitivity]} {
        fail "loop gain at $mv mV: $sensitivity"
    }
    puts "peak_${mv}mv = [format %.4f [dict get $sensitivity peak]]"
    puts "clamp_ua_${mv}mv = [format %.4g $clamp_ua]"
    lappend measured [list $mv $sensitivity $response]
}

# The row holds the worst sensitivity peak, which is defined with or
# without a unity crossing. The gain margin and each crossing's phase
# margin at that overdrive are printed beside it where the loop gain has
# them.
lassign [worst_overdrive $measured] mv sensitivity response
if {[catch {unity_crossings $response} crossings]} {
    fail "loop gain at $mv mV: $crossings"
}
lassign [lindex $response 0] -> re im
puts "loop_gain = [format %.4g [expr {hypot($re, $im)}]]"
puts "sensitivity_peak = [format %.4f [dict get $sensitivity peak]]"
puts "worst_overdrive_mv = $mv"
puts "peak_mhz = [format %.4g [expr {[dict get $sensitivity peak_hz]/1e6}]]"
puts "top_gain = [format %.3g [dict get $sensitivity top_gain]]"
if {![catch {gain_margin $response} gain]} {
    puts "gain_margin_db = [format %.2f [dict get $gain gain_margin_db]]"
    puts "phase_crossover_mhz = [format %.4g [expr {[dict get $gain phase_hz]/1e6}]]"
}
puts "unity_crossings = [llength $crossings]"
foreach crossing $crossings {
    lassign $crossing frequency margin
    puts "unity_mhz = [format %.4g [expr {$frequency/1e6}]]"
    puts "phase_margin_deg = [format %.2f $margin]"
}
