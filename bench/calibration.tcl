#!/usr/bin/env tclsh
# calibration: trim search under d_cosim, then the trip point at the found code
# (with -drift, a fast-mode search at cm 0.3 V and the trip point at -40 and
# 85 C too)

set here [file dirname [file normalize [info script]]]
set bench_name calibration
source [file join $here command.tcl]
source [file join $here measure.tcl]

set drift 0
foreach argument $argv {
    if {$argument ne "-drift"} {
        fail "unknown argument '$argument'"
    }
    set bench_name drift
    set drift 1
}

set root [file normalize [pwd]]
set folder [need SIGNOFF_DIR]
set header [need_file [need SIGNOFF_HEADER] "model header"]
set netlist [need_file [need SIGNOFF_NETLIST] "cell netlist"]
set vdd [need SIGNOFF_VDD]
if {$drift} {
    set fast 1
    set cm 0.3
} else {
    set fast [need SIGNOFF_FAST]
    set cm [need SIGNOFF_CM]
}
set top [need_file [file join $root spice comparator.spice] "top-level netlist"]
set cells [kit_cell $folder sky130_fd_sc_hd__buf_1]
set library [need_file [file join $root build cosim trim_search_cosim.so] "search logic library (run make)"]
if {![string is double -strict $fast] || ($fast != 0 && $fast != 1)} {
    fail "SIGNOFF_FAST must be 0 or 1, not '$fast'"
}
set fast [expr {$fast == 1}]

# 1 MHz in fast mode, 50 kHz in low power
set period [expr {$fast ? 1e-6 : 20e-6}]

# The code found at the corner's temperature holds while the temperature moves
set temperatures {}
foreach {name temperature} {cold -40 hot 85} {
    append temperatures "  option temp=$temperature
  op
  let trip_${name}_mv = (v(inpsrc) - v(cmsrc))*1000
  print trip_${name}_mv
  let servo_${name}_error = abs(v(xdut.xbuffer.mid) - [expr {$vdd/2}])
  print servo_${name}_error
"
}

# Search, then the trip point at the found code, in one run, so that the
# extracted core is expanded and settled once. While hold
# is low the search logic drives the code and the inputs are shorted at the
# common mode; raised for the operating point, it forces the found code with
# the half-step unit off and lets the servo set INP.
set hold_levels {}
foreach bit {4 3 2 1 0} {
    lappend hold_levels "vforce$bit force$bit 0 0"
    lappend hold_levels "bcode$bit code$bit 0 v = v(hold) > 0.5 ? v(force$bit) : v(logic$bit)"
}
set run [run_deck $folder search "* trim search and the trip point at the found code
.include $header
.include $netlist
.include $top
.include $cells

[comparator_surroundings $vdd $fast]
xdrvt4 code4 0 0 bench bench trim4 sky130_fd_sc_hd__buf_1
xdrvt3 code3 0 0 bench bench trim3 sky130_fd_sc_hd__buf_1
xdrvt2 code2 0 0 bench bench trim2 sky130_fd_sc_hd__buf_1
xdrvt1 code1 0 0 bench bench trim1 sky130_fd_sc_hd__buf_1
xdrvt0 code0 0 0 bench bench trim0 sky130_fd_sc_hd__buf_1
xdrvc centersrc 0 0 bench bench center sky130_fd_sc_hd__buf_1

vhold hold 0 0
[join $hold_levels \n]
bcenter centersrc 0 v = v(hold) > 0.5 ? 0 : v(logiccenter)

* inputs shorted at the common mode; with hold high, INP = INN + trip point
* and the servo holds the first buffer node at mid-supply
vcm cmsrc 0 $cm
eservo servo 0 xdut.xbuffer.mid midsupply 1
vmid midsupply 0 [expr {$vdd/2}]
* Every operating point starts with MID at mid-supply, as in the trim bench
.nodeset v(xdut.xbuffer.mid)=[expr {$vdd/2}]
binp inpsrc 0 v = v(cmsrc) + v(hold)*v(servo)
rinn cmsrc inn 1k
rinp inpsrc inp 1k

* The clock rises a quarter period in. Reset is released before the first
* edge and cal_start on the falling edge before the third, after the reset
* synchroniser has let go. The logic samples it on that edge, starts two
* edges later and is done twelve edges after that, 16.25 periods in.
vclk clk 0 pulse(0 $vdd [expr {$period/4}] 1n 1n [expr {$period/2 - 1e-9}] $period)
vreset reset 0 pwl(0 0 [expr {0.1*$period}] 0 [expr {0.1*$period + 1e-9}] $vdd)
vstart start 0 pwl(0 0 [expr {1.75*$period}] 0 [expr {1.75*$period + 1e-9}] $vdd)
vzero zero 0 0

* The logic sees OUT only while it searches. With hold high its input is
* held low, because an operating point that passes OUT's sharp edges back
* and forth through the logic can fail to converge.
bcomp comp 0 v = v(hold) > 0.5 ? 0 : v(out)
* HYST is held at 00 and the logic's HYST outputs drive nothing, since the
* comparator has no hysteresis pins yet.
abridge_in \[clk reset start comp zero zero zero zero zero zero zero zero\]
+ \[d_clk d_reset d_start d_comp d_load d_in4 d_in3 d_in2 d_in1 d_in0 d_hystin1 d_hystin0\] to_digital
.model to_digital adc_bridge in_low=[expr {$vdd/2}] in_high=[expr {$vdd/2}] rise_delay=100p fall_delay=100p
asearch \[d_clk d_reset d_start d_comp d_load d_in4 d_in3 d_in2 d_in1 d_in0 d_hystin1 d_hystin0\]
+ \[d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_center d_busy d_done d_hyst1 d_hyst0\] search_logic
.model search_logic d_cosim simulation=\"$library\" delay=1n
abridge_out \[d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_center d_busy d_done\]
+ \[logic4 logic3 logic2 logic1 logic0 logiccenter busy done\] to_analog
.model to_analog dac_bridge out_low=0 out_high=$vdd t_rise=1n t_fall=1n

.control
save code4 code3 code2 code1 code0 centersrc busy done out inpsrc cmsrc xdut.xbuffer.mid
* Steps of up to a fifth of a period between the clock edges. Every code and
* trip point matched the run with both steps halved (design notes, Time step),
* so the search keeps ngspice's default reltol.
tran [expr {$period/25}] [expr {17*$period}] 0 [expr {$period/5}]
meas tran sign find v(code4) at=[expr {16.75*$period}]
meas tran bit3 find v(code3) at=[expr {16.75*$period}]
meas tran bit2 find v(code2) at=[expr {16.75*$period}]
meas tran bit1 find v(code1) at=[expr {16.75*$period}]
meas tran bit0 find v(code0) at=[expr {16.75*$period}]
meas tran finished find v(done) at=[expr {16.75*$period}]
meas tran centered find v(centersrc) at=[expr {16.75*$period}]

* A bit between the levels is forced to one side here, and the search's
* own check of the printed levels then fails the run.
let level4 = (sign gt [expr {$vdd/2}]) * $vdd
let level3 = (bit3 gt [expr {$vdd/2}]) * $vdd
let level2 = (bit2 gt [expr {$vdd/2}]) * $vdd
let level1 = (bit1 gt [expr {$vdd/2}]) * $vdd
let level0 = (bit0 gt [expr {$vdd/2}]) * $vdd
alter vforce4 dc = \$&level4
alter vforce3 dc = \$&level3
alter vforce2 dc = \$&level2
alter vforce1 dc = \$&level1
alter vforce0 dc = \$&level0
alter vhold dc = 1
op
let servo_error = abs(v(xdut.xbuffer.mid) - [expr {$vdd/2}])
if servo_error lt 0.1
  let trip_mv = (v(inpsrc) - v(cmsrc))*1000
  print trip_mv
[expr {$drift ? $temperatures : ""}]else
  echo \"servo lost: the first buffer node is \$&servo_error V from mid-supply\"
end
quit
.endc
.end"]

if {[catch {search_bits $run $vdd} bits]} {
    fail "search: $bits; see [file join $folder search.log]"
}
set code [signed_code $bits]
if {[catch {trip_from_log $run} trip_mv]} {
    fail "trip point: $trip_mv; see [file join $folder search.log]"
}
puts "code = $code"
puts "trip_mv = $trip_mv"
if {!$drift} {
    puts "residual_mv = [residual $trip_mv]"
    exit 0
}

# largest move of the trip point from the corner's temperature
if {[catch {
    set largest 0
    foreach name {cold hot} {
        if {[log_value $run servo_${name}_error] >= 0.1} {
            error "the servo lost the first buffer node at the $name end"
        }
        set moved [expr {abs([log_value $run trip_${name}_mv] - $trip_mv)}]
        puts "trip_${name}_mv = [log_value $run trip_${name}_mv]"
        set largest [expr {max($largest, $moved)}]
    }
} message]} {
    fail "$message; see [file join $folder search.log]"
}
puts "drift_mv = $largest"
