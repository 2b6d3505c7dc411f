#!/usr/bin/env tclsh
# model: block runs set the real-number model, then model and transistors at 20 mV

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
set overdrive_mv 20.0
set half [expr {$vdd/2}]

# mode, FAST level and time scale
set modes [list fast $vdd 1 lp 0 20]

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

# Back end alone. A servo holds the buffer's first node at mid-supply in an
# operating point, which gives the threshold; with its gain at zero, the
# input is a ramp from `from` to `to` that starts at `start`.
proc back_end {control} {
    global half
    return "* back end of the comparator
[back_end_blocks in]
eservo in ramp xbuffer.mid midsupply -1000
vmid midsupply 0 $half
vfrom from 0 0
vto to 0 0
vstart start 0 0
vramp duration 0 1
bramp ramp 0 v = v(from) + (v(to) - v(from))*min(1, max(0, (time - v(start))/v(duration)))

.control
$control
quit
.endc
.end"
}

# threshold of the back end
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
set log [run_deck $folder threshold [back_end $control]]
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
# point), and AC from INP gives gm. With OUTA let go and the input 100 mV to
# either side, OUTA rests on a clamp. Stepped from there to 20 mV on the
# other side, the core takes OUTA to the threshold in the time that Q takes
# at gm times 20 mV, so that time gives Q, with the folding nodes' recovery in
# it.
proc core_runs {mode level span} {
    global vdd half vth2 overdrive_mv
    set threshold $vth2($mode)
    set text "
* $mode mode
alter vfast dc = $level
alter vfrom dc = $threshold
alter vto dc = $threshold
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
set gm = \"\$&gm\"
alter @vin\[acmag\] = 0

alter rhold resistance = 1e15
let below = \$trip0 - 0.1
alter vin dc = \$&below
op
let vhi = v(outa)
echo \"${mode}_vhi = \$&vhi\"
set vhi = \"\$&vhi\"
let above = \$trip0 + 0.1
alter vin dc = \$&above
op
let vlo = v(outa)
echo \"${mode}_vlo = \$&vlo\"
set vlo = \"\$&vlo\"
alter vin dc = \$trip0
alter rhold resistance = 1m
"
    set start [expr {50e-9*$span}]
    set stop [expr {$start + 400e-9*$span}]
    foreach outa {fall rise} far {-0.1 0.1} near "$overdrive_mv $overdrive_mv" sign {1 -1} {
        append text "
alter rhold resistance = 1e15
alter vstepfrom dc = $far
alter vstepto dc = [expr {$sign*$near*1e-3}]
alter vstepat dc = $start
tran [expr {$stop/2000}] $stop
meas tran crossing when v(outa)=$threshold $outa=1
let q_$outa = \$gm*${overdrive_mv}e-3*(crossing - [expr {$start + 0.5e-9}])
echo \"${mode}_q_$outa = \$&q_$outa\"
let speed = abs(deriv(v(outa)))
meas tran slope find speed at=crossing
echo \"${mode}_slope_$outa = \$&slope\"
alter vstepat dc = 1
alter vstepfrom dc = 0
alter vstepto dc = 0
alter rhold resistance = 1m
"
    }
    return $text
}

set control {}
foreach {mode level span} $modes {
    append control [core_runs $mode $level $span]
}
set log [run_deck $folder core "* core of the comparator, loaded by the back end
[back_end_blocks outa]
xcore vdd 0 inp inn outa t4 t3 t2 t1 t0 center nbias ncas pbias pcas pdac core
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
vsense outa hold dc 0
rhold hold base 1m

* A 1 TOhm shunt on every node lets the step's first time point follow the
* operating point. Without it that point failed to converge at every corner
* once the bias block's NBIAS filter was drawn.
.option rshunt=1e12
vfrom from 0 0
vto to 0 0
vstart start 0 0
vduration duration 0 1
bbase base 0 v = v(from) + (v(to) - v(from))*min(1, max(0, (time - v(start))/v(duration)))

.control
$control
quit
.endc
.end"]
set readings {}
foreach {mode level span} $modes {
    foreach name {trip0 gm trip_plus trip_minus vhi vlo q_fall q_rise slope_fall slope_rise} {
        dict set readings $mode $name [value $log ${mode}_$name core]
    }
}

# Back-end delay from a ramp through the threshold at the slope that OUTA has
# there in the core's own step
set control "alter eservo gain = 0"
foreach {mode level span} $modes {
    append control "
alter vfast dc = $level
"
    foreach edge {rise fall} outa {fall rise} from {vhi vlo} to {vlo vhi} direction {fall rise} {
        set start [dict get $readings $mode $from]
        set stop [dict get $readings $mode $to]
        set duration [expr {abs($stop - $start)/[dict get $readings $mode slope_$outa]}]
        set begin [expr {30e-9*$span}]
        set end [expr {$begin + $duration + 150e-9*$span}]
        append control "
alter vfrom dc = $start
alter vto dc = $stop
alter vstart dc = $begin
alter vramp dc = $duration
tran [expr {$end/2000}] $end
meas tran ${mode}_t0_$edge trig v(in) val=$vth2($mode) $direction=1 targ v(out) val=$half $edge=1
"
    }
}
set log [run_deck $folder back_end [back_end $control]]
foreach {mode level span} $modes {
    foreach edge {rise fall} {
        dict set readings $mode t0_$edge [value $log ${mode}_t0_$edge back_end]
    }
}

# parameters of each mode
set parameters {}
foreach {mode level span} $modes {
    if {[catch {mode_parameters [dict get $readings $mode] $overdrive_mv} values]} {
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
if {[catch {exec vvp -n $simulation +comparator_params=$parameter_file 2>@1} output]} {
    fail "the model's run failed: $output"
}
write_file [file join $folder model.log] $output
foreach edge {rise fall} {
    if {[catch {log_value $output ${edge}20_ns} model_$edge]} {
        fail "model run: [set model_$edge]; see [file join $folder model.log]"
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

# worse edge of each, as the delay bench reports it
if {[catch {
    set model_delay [worse_edge $model_rise $model_fall "the model"]
    set transistor_delay [worse_edge $transistor_rise $transistor_fall "the transistors"]
    set error_pct [bounded_error_pct $model_delay $transistor_delay $bound]
} message]} {
    fail $message
}
foreach mode {fast lp} {
    dict for {name value} [dict get $parameters $mode] {
        puts [format "%s_%s = %.6g" $mode $name $value]
    }
}
puts [format "model_tpd_ns = %.4g" $model_delay]
puts [format "transistor_tpd_ns = %.4g" $transistor_delay]
puts [format "delay_error_pct = %.3g" $error_pct]
