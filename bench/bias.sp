* bias: current of one copy of each biased device, fast mode over low power
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xdut vdd 0 ibias fast nbias ncas pbias pcas pdac bias

* the reference and the FAST driver run from their own supply
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias dc 1u
dclamp ibias vdd clampdiode
.model clampdiode d is=1e-14

* FAST is altered between the two operating points
vfast fastsrc 0 {vdd}
xdrvfast fastsrc 0 0 bench bench fast sky130_fd_sc_hd__buf_1

* A folding sink finger under a folding cascode finger, its drain at the
* level where OUTA rests
xmsink sinks nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsinkc sinkd ncas sinks 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vsink sinkd 0 0.6

* a tail finger under a tail cascode finger, its drain at the pair's source
* with the inputs at 0.3 V
xmtail tails pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc taild pcas tails vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail taild 0 0.9

* a DAC unit under the centre unit's cascode, its drain at a folding node
xmunit units pdac vdd vdd sky130_fd_pr__pfet_01v8 L=12 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmunitc unitd pcas units vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vunit unitd 0 0.4

.control
* An operating point counts only while all of IBIAS flows through the level
* resistor (200 kOhm in fast mode and 150 kOhm in low power, so 0.1 to 0.3 V
* across it), the switched gate line sits where the mode puts it (at VSS in
* fast mode, on NBREF in low power) and NBIAS sits on NBREF, because the
* filter between them carries no DC current.
op
let drop = v(ibias) - v(xdut.nbref)
let filter = abs(v(nbias) - v(xdut.nbref))
let held = (drop gt 0.1) * (drop lt 0.3) * (filter lt 1e-3) * (v(xdut.nbsw) lt 0.05)
let sink = -i(vsink)
let tail = i(vtail)
let unit = i(vunit)
alter vfast dc = 0
op
let drop = v(ibias) - v(xdut.nbref)
let filter = abs(v(nbias) - v(xdut.nbref))
let held = (drop gt 0.1) * (drop lt 0.3) * (filter lt 1e-3) * (abs(v(xdut.nbsw) - v(xdut.nbref)) lt 0.01)
let sink = -i(vsink)
let tail = i(vtail)
let unit = i(vunit)
if op1.held * op2.held eq 1
  let sink_ratio = op1.sink / op2.sink
  let tail_ratio = op1.tail / op2.tail
  let unit_ratio = op1.unit / op2.unit
  echo "ratio = $&sink_ratio"
  echo "ratio = $&tail_ratio"
  echo "dac_ratio = $&unit_ratio"
else
  echo "operating point lost: fast mode held $&op1.held, low power held $&op2.held"
end
quit
.endc

.end
