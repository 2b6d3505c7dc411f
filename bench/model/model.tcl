#!/usr/bin/env tclsh
# model: block runs set the real-number model, then model and transistors at 1 to 100 mV

set here [file dirname [file normalize [info script]]]
set bench_name model
source [file join $here .. command.tcl]
source [file join $here model_measure.tcl]

set root [file normalize [pwd]]
set folder [need SIGNOFF_DIR]
set header [need_file [need SIGNOFF_HEADER] "model header"]
set netlist [need_file [need SIGNOFF_NETLIST] "cell netlist"]
set vdd [need SIGNOFF_VDD]
set top [need_file [file join $root spice comparator.spice] "top-level netlist"]
set model [need_file [file join $root model comparator.sv] "real-number model"]
set testbench [need_file [file join $here model_tb.sv] "model testbench"]
set cells [kit_cell $folder sky130_fd_sc_hd__buf_1]
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

set cm 0.3
set half [expr {$vdd/2}]

# mode, FAST level and time scale
set modes [list fast $vdd 1 lp 0 20]

# Each edge is run from an operating point 100 mV beyond its trip point,
# stepped at 10 ns and watched until the end of its window (fast-mode ns,
# low power 20 times as long), with the time step capped at a 500th of the
# delay bench's segment, as there.
set step_at_ns 10.0
set windows_ns {1 1000.0 20 300.0 100 200.0}
set cap_ns 2.0

# The wires that the top level estimates between the blocks load them here too
set wires {}
foreach line [split [read_file $top] \n] {
    if {[regexp -nocase {^\s*(c\S+)\s+(OUTA|OUT2)\s+VSS\s+(\S+)} $line -> name net value]} {
        dict set wires [string tolower $net] $value
    }
}
if {![dict exists $wires outa] || ![dict exists $wires out2]} {
    fail "no wire estimate on OUTA and OUT2 in $top"
}

proc value {log name deck} {
    if {[catch {log_value $log $name} value]} {
        fail "$deck: $value; see [file join $::folder $deck.log]"
    }
    return $value
}

# The back end (second stage and output buffer with their own bias, load
# and wire estimate on OUT2), driven at `input`. Both block decks start here.
proc back_end_blocks {input} {
    global header netlist cells vdd wires
    return ".include $header
.include $netlist
.include $cells
[time_options]

vdd vdd 0 $vdd
vfast fast 0 $vdd
ibias vdd ibias dc 1u
xbias vdd 0 ibias fast nbias ncas pbias pcas pdac bias
xstage vdd 0 $input out2 pbias pcas second_stage
xbuffer vdd 0 out2 out pbias pcas output_buffer
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_1
cwire_out2 out2 0 [dict get $wires out2]"
}

# threshold of the back end, where a servo holds the buffer's first node at
# mid-supply
set control {}
foreach {mode level span} $modes {
    append control "
alter vfast dc = $level
op
let ${mode}_vth2 = v(in)
let ${mode}_servo_error = abs(v(xbuffer.mid) - $half)
print ${mode}_vth2 ${mode}_servo_error
"
}
set log [run_deck $folder threshold "* back end of the comparator
[back_end_blocks in]
eservo in 0 xbuffer.mid midsupply -1000
vmid midsupply 0 $half

.control
$control
quit
.endc
.end"]
foreach {mode level span} $modes {
    set vth2($mode) [value $log ${mode}_vth2 threshold]
}
foreach {mode level span} $modes {
    if {[value $log ${mode}_servo_error threshold] > 0.1} {
        fail "threshold: the servo lost the buffer's first node in $mode mode; see [file join $folder threshold.log]"
    }
}

# Core, loaded by the back end. With OUTA held at the threshold through
# vsense, a servo on INP finds the zero of the holding current (the trip
# point), AC from INP gives gm, and the current with the input 300 mV to
# either side gives imax. With OUTA let go, each edge is stepped from 100 mV
# beyond the trip point to each of the law's overdrives on the other side,
# and OUT's delay sets that edge's t0, Q and tau.
proc core_runs {mode level span} {
    global vdd half vth2 law_overdrives step_at_ns windows_ns cap_ns
    set threshold $vth2($mode)
    set text "
* $mode mode
alter vfast dc = $level
alter vbase dc = $threshold
alter vstepfrom dc = 0
alter vstepto dc = 0
alter rhold resistance = 1m
alter vin dc = 0
alter hservo gain = 1e9
op
let trip0 = v(inp) - v(inn)
echo \"${mode}_trip0 = \$&trip0\"
set trip0 = \"\$&trip0\"
alter vt3 dc = $vdd
alter vt2 dc = $vdd
alter vt1 dc = $vdd
alter vt0 dc = $vdd
op
let trip_plus = v(inp) - v(inn)
echo \"${mode}_trip_plus = \$&trip_plus\"
alter vt4 dc = $vdd
op
let trip_minus = v(inp) - v(inn)
echo \"${mode}_trip_minus = \$&trip_minus\"
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter hservo gain = 0
alter vin dc = \$trip0

alter @vin\[acmag\] = 1
ac lin 1 1k 1k
let gm = abs(i(vsense))
echo \"${mode}_gm = \$&gm\"
alter @vin\[acmag\] = 0

let level = \$trip0 + 0.3
alter vin dc = \$&level
op
let upper = abs(i(vsense))
set upper = \"\$&upper\"
let level = \$trip0 - 0.3
alter vin dc = \$&level
op
let imax = (\$upper + abs(i(vsense)))/2
echo \"${mode}_imax = \$&imax\"
alter vin dc = \$trip0
alter rhold resistance = 1e15
"
    set start [expr {$step_at_ns*1e-9*$span}]
    foreach overdrive $law_overdrives {
        set stop [expr {$start + [dict get $windows_ns $overdrive]*1e-9*$span}]
        foreach edge {rise fall} far {-0.1 0.1} sign {1 -1} {
            append text "
alter vstepfrom dc = $far
alter vstepto dc = [expr {$sign*$overdrive*1e-3}]
alter vstepat dc = $start
tran [expr {$cap_ns*1e-9*$span}] $stop
meas tran ${mode}_$edge$overdrive trig at=[expr {$start + 0.5e-9}] targ v(out) val=$half $edge=1
"
        }
    }
    return $text
}

set control {}
foreach {mode level span} $modes {
    append control [core_runs $mode $level $span]
}
set log [run_deck $folder core "* core of the comparator, loaded by the back end
[back_end_blocks outa]
xcore vdd 0 inp inn outa out t4 t3 t2 t1 t0 center hyst1 hyst0 nbias ncas pbias pcas pdac core
cwire_outa outa 0 [dict get $wires outa]
vinn inn 0 $cm
hservo servo inn vsense 0
vin inp step dc 0 ac 0
vstepfrom stepfrom 0 0
vstepto stepto 0 0
vstepat stepat 0 1
bstep step servo v = v(stepfrom) + (v(stepto) - v(stepfrom))*min(1, max(0, (time - v(stepat))/1e-9))
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcenter center 0 0
vhyst1 hyst1 0 0
vhyst0 hyst0 0 0
vsense outa hold dc 0
rhold hold base 1m
vbase base 0 0

* A 1 TOhm shunt on every node lets the step's first time point follow the
* operating point. Without it that point failed to converge at every corner
* once the bias block's NBIAS filter was drawn.
.option rshunt=1e12

.control
save out inp inn vsense#branch
$control
quit
.endc
.end"]
set names {trip0 gm trip_plus trip_minus imax}
foreach edge {rise fall} {
    foreach overdrive $law_overdrives {
        lappend names $edge$overdrive
    }
}
set parameters {}
foreach {mode level span} $modes {
    set readings {}
    foreach name $names {
        dict set readings $name [value $log ${mode}_$name core]
    }
    if {[catch {mode_parameters $readings} values]} {
        fail "block runs, $mode mode: $values"
    }
    dict set parameters $mode $values
}
set parameter_file [file join $folder parameters.txt]
write_file $parameter_file [parameter_text [dict get $parameters fast] [dict get $parameters lp]]

# the model, fed the transistors' steps
set simulation [file join $folder model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $simulation $testbench $model 2>@1} message]} {
    fail "iverilog failed on the model: $message"
}
if {[catch {exec vvp -n $simulation +comparator_params=$parameter_file +hysteresis 2>@1} output]} {
    fail "the model's run failed: $output"
}
write_file [file join $folder model.log] $output
foreach {mode level span} $modes {
    foreach overdrive $law_overdrives {
        foreach edge {rise fall} {
            if {[catch {log_value $output ${mode}_$edge${overdrive}_ns} delay] || $delay <= 0} {
                fail "model run: no $mode $edge edge at $overdrive mV ($delay); see [file join $folder model.log]"
            }
            set model_delay($mode,$overdrive,$edge) $delay
        }
    }
}

# the transistors at 20 mV, as the delay bench steps them, each edge in a
# segment from 0.5 ns after its step to the next step
set segment_ns 1999.5
array set edge_name {rise rising fall falling}
set run [run_deck $folder transistors "* delay at 20 mV overdrive, fast mode
.include $header
.include $netlist
.include $top
.include $cells
[time_options]

[comparator_surroundings $vdd 1]
[trim_pins_low]

vinn innsrc 0 $cm
vtrip tripsrc innsrc dc 0
eservo servo tripsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 $half
vstep inpsrc servo dc 0 pwl(0 -0.1 1u -0.1 1.001u 0.02 2u 0.02 2.001u 0.1 3u 0.1 3.001u -0.02)
rinn innsrc inn 1k
rinp inpsrc inp 1k

.control
op
let servo_error = abs(v(xdut.xbuffer.mid) - $half)
if servo_error lt 0.1
  let trip = v(servo) - v(tripsrc)
  alter eservo gain=0
  alter vtrip dc = \$&trip
  save v(out)
  tran 2n 4u
  * an edge missing from its segment leaves its delay at -1
  let rise20 = -1
  let fall20 = -1
  meas tran rise20 trig at=1.0005u targ v(out) val=$half td=1u rise=1
  meas tran fall20 trig at=3.0005u targ v(out) val=$half td=3u fall=1
  let rise20_ns = rise20*1e9
  let fall20_ns = fall20*1e9
  print rise20_ns fall20_ns
else
  echo \"servo lost: the first buffer node is \$&servo_error V from mid-supply\"
end
quit
.endc
.end" {{^\s*Error: measure\s+(rise20|fall20)\s}}]
set bound 0
foreach edge {rise fall} {
    if {[catch {edge_or_bound [log_value $run ${edge}20_ns] $segment_ns} reading]} {
        fail "transistors: $reading; see [file join $folder transistors.log]"
    }
    lassign $reading transistor_$edge missing
    if {$missing} {
        puts "transistors: no $edge_name($edge) edge within $segment_ns ns of its step, so their delay and the error are lower bounds"
        set bound 1
    }
}

# The transistors at the other overdrives, each edge from an operating point
# 100 mV beyond the trip point that a servo found in that mode, and watched
# over its window from 0.5 ns after the step. Where the servo finds no trip
# point, the mode's edges are not run and count as missing, so the planted
# fault that breaks low power still leaves the locked figure standing.
set comparisons {fast 1 fast 100 lp 1 lp 20}
set control {}
foreach {mode level span} $modes {
    set start [expr {$step_at_ns*1e-9*$span}]
    append control "
* $mode mode
alter vfast dc = $level
alter eservo gain = 1
alter vtrip dc = 0
alter vstepfrom dc = 0
alter vstepto dc = 0
op
let servo_error = abs(v(xdut.xbuffer.mid) - $half)
echo \"${mode}_servo_error = \$&servo_error\"
if servo_error lt 0.1
let trip = v(servo) - v(tripsrc)
alter eservo gain = 0
alter vtrip dc = \$&trip
alter vstepat dc = $start
"
    foreach {compared overdrive} $comparisons {
        if {$compared ne $mode} {
            continue
        }
        set stop [expr {$start + [dict get $windows_ns $overdrive]*1e-9*$span}]
        foreach edge {rise fall} far {-0.1 0.1} sign {1 -1} {
            set name ${mode}_$edge$overdrive
            append control "
alter vstepfrom dc = $far
alter vstepto dc = [expr {$sign*$overdrive*1e-3}]
tran [expr {$cap_ns*1e-9*$span}] $stop
let $name = -1
meas tran $name trig at=[expr {$start + 0.5e-9}] targ v(out) val=$half $edge=1
let ${name}_ns = ${name}*1e9
print ${name}_ns
"
        }
    }
    append control "end
"
}
set run [run_deck $folder transistor_edges "* delay at 1 and 100 mV in fast mode, 1 and 20 mV in low power
.include $header
.include $netlist
.include $top
.include $cells
[time_options]

[comparator_surroundings $vdd 1]
[trim_pins_low]

vinn innsrc 0 $cm
vtrip tripsrc innsrc dc 0
eservo servo tripsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 $half
vstepfrom stepfrom 0 0
vstepto stepto 0 0
vstepat stepat 0 1
bstep inpsrc servo v = v(stepfrom) + (v(stepto) - v(stepfrom))*min(1, max(0, (time - v(stepat))/1e-9))
rinn innsrc inn 1k
rinp inpsrc inp 1k

.control
save out servo tripsrc xdut.xbuffer.mid
$control
quit
.endc
.end" {{^\s*Error: measure\s+(fast|lp)_(rise|fall)\d+\s}}]
foreach {mode level span} $modes {
    set servo_lost($mode) [expr {[value $run ${mode}_servo_error transistor_edges] >= 0.1}]
    if {$servo_lost($mode)} {
        puts "transistor_edges: the servo found no trip point in $mode mode, so its edges count as missing"
    }
}

# worse edge of each, as the delay bench reports it
if {[catch {
    set model_delay_20 [worse_edge $model_delay(fast,20,rise) $model_delay(fast,20,fall) "the model"]
    set transistor_delay_20 [worse_edge $transistor_rise $transistor_fall "the transistors"]
    set error_pct [bounded_error_pct $model_delay_20 $transistor_delay_20 $bound]
} message]} {
    fail $message
}
set figures {}
foreach {mode overdrive} $comparisons {
    set span [expr {$mode eq "fast" ? 1 : 20}]
    set window [expr {[dict get $windows_ns $overdrive]*$span - 0.5}]
    set bounded 0
    foreach edge {rise fall} {
        if {$servo_lost($mode)} {
            set reading -1
        } else {
            set reading [value $run ${mode}_$edge${overdrive}_ns transistor_edges]
        }
        if {[catch {edge_or_bound $reading $window} reading]} {
            fail "transistor_edges: $mode $edge edge at $overdrive mV: $reading; see [file join $folder transistor_edges.log]"
        }
        lassign $reading transistor_edge($edge) missing
        if {$missing} {
            puts "transistor_edges: no $edge_name($edge) edge in $mode mode at $overdrive mV within $window ns of its step, so their delay and the error are lower bounds"
            set bounded 1
        }
    }
    set prefix [expr {$mode eq "fast" ? "" : "lp_"}]
    if {[catch {
        set model_worse [worse_edge $model_delay($mode,$overdrive,rise) $model_delay($mode,$overdrive,fall) "the model"]
        set transistor_worse [worse_edge $transistor_edge(rise) $transistor_edge(fall) "the transistors"]
        set error [bounded_error_pct $model_worse $transistor_worse $bounded]
    } message]} {
        fail "$mode mode, $overdrive mV: $message"
    }
    lappend figures ${prefix}model_tpd_${overdrive}mv_ns [format %.4g $model_worse] \
        ${prefix}transistor_tpd_${overdrive}mv_ns [format %.4g $transistor_worse] \
        ${prefix}delay_error_${overdrive}mv_pct [format %.3g $error]
}

# The transistors' hysteresis at HYST 11 in each mode, from operating points
# with OUT held low (the rising trip point) and high (the falling one), the
# limit of a slow ramp, against the model's under its slow triangle
set control {}
foreach {mode level span} $modes {
    append control "
alter vfast dc = $level
alter vholdlevel dc = 0
op
let ${mode}_low_error = abs(v(xdut.xbuffer.mid) - $half)
let rising = v(inpsrc) - v(innsrc)
echo \"${mode}_low_error = \$&${mode}_low_error\"
echo \"${mode}_rising_mv = \$&rising\"
alter vholdlevel dc = $vdd
op
let ${mode}_high_error = abs(v(xdut.xbuffer.mid) - $half)
let falling = v(inpsrc) - v(innsrc)
echo \"${mode}_high_error = \$&${mode}_high_error\"
echo \"${mode}_falling_mv = \$&falling\"
"
}
set run [run_deck $folder transistor_hysteresis "* hysteresis at HYST 11 in both modes
.include $header
.include $netlist
.include $top
.include $cells

[comparator_surroundings $vdd 1 3]
[trim_pins_low]

* servo: INP = INN + trip point, with the first buffer node at mid-supply,
* while OUT is held in one state and so sets the pull units' steering
vinn innsrc 0 $cm
eservo inpsrc innsrc xdut.xbuffer.mid midsupply 1
vmid midsupply 0 $half
rinn innsrc inn 1k
rinp inpsrc inp 1k
rholdout out holdlevel 1
vholdlevel holdlevel 0 0
.nodeset v(xdut.xbuffer.mid)=$half

.control
$control
quit
.endc
.end"]
# Where the servo finds no trip point (the planted fault that breaks low
# power), that mode prints no hysteresis figures, so its row has no value
# and fails, while the delay figures still stand.
foreach {mode level span} $modes {
    set lost {}
    foreach state {low high} {
        if {[value $run ${mode}_${state}_error transistor_hysteresis] >= 0.1} {
            lappend lost $state
        }
    }
    if {[llength $lost] > 0} {
        puts "transistor_hysteresis: the servo lost the first buffer node in $mode mode with OUT held [join $lost { and }], so that mode has no hysteresis figures; see [file join $folder transistor_hysteresis.log]"
        continue
    }
    set transistor_window [expr {1000*([value $run ${mode}_rising_mv transistor_hysteresis] - [value $run ${mode}_falling_mv transistor_hysteresis])}]
    if {$transistor_window <= 0} {
        fail "transistor_hysteresis: the window in $mode mode is $transistor_window mV, not positive"
    }
    if {[catch {log_value $output ${mode}_hysteresis11_steps} steps]} {
        fail "model run: $steps; see [file join $folder model.log]"
    }
    set model_window [expr {$steps * [dict get $parameters $mode step_mv]}]
    set prefix [expr {$mode eq "fast" ? "" : "lp_"}]
    lappend figures ${prefix}model_hysteresis_mv [format %.4g $model_window] \
        ${prefix}transistor_hysteresis_mv [format %.4g $transistor_window] \
        ${prefix}hysteresis_error_pct [format %.3g [expr {100*abs($model_window - $transistor_window)/$transistor_window}]]
}

foreach mode {fast lp} {
    dict for {name value} [dict get $parameters $mode] {
        puts [format "%s_%s = %.6g" $mode $name $value]
    }
}
puts [format "model_tpd_ns = %.4g" $model_delay_20]
puts [format "transistor_tpd_ns = %.4g" $transistor_delay_20]
puts [format "delay_error_pct = %.3g" $error_pct]
foreach {name value} $figures {
    puts "$name = $value"
}
