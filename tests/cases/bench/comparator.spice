* behavioural stand-in for the comparator, with known trip point, delays and current
.subckt comparator VDD VSS INP INN IBIAS FAST TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] CENTER HYST[1] HYST[0] OUT
+ offset=0 trim_plus=1.5m trim_minus=1.5m gain=1e6
+ rise=10n fall=10n rise04=10n fall04=10n
+ idd_low=20u idd_high=20u idd_trip=20u
+ hold_out=-1 invert_low_power=0 fault_cm=10 mode_lag=0
+ low_level=0 high_level=1 mid_drift=0 edge_rise=10p edge_fall=10p

* trip point from the sign-magnitude code
btrip trip VSS v = offset
+ + (v(TRIM[4]) > 0.5*v(VDD) ? -trim_minus : trim_plus)
+ * (8*(v(TRIM[3]) > 0.5*v(VDD)) + 4*(v(TRIM[2]) > 0.5*v(VDD))
+ + 2*(v(TRIM[1]) > 0.5*v(VDD)) + (v(TRIM[0]) > 0.5*v(VDD)))

* decision input, positive for OUT high
* In low power, fault_cm forces OUT high above that input common mode and
* invert_low_power turns every decision over.
* mode_lag (s) turns every decision over for about 0.7 mode_lag after each
* change of FAST, a swing that is over before the next sample.
bdecide decide VSS v = abs(v(FAST) - v(fastlag)) > 0.5*v(VDD) ? v(trip) - (v(INP) - v(INN))
+ : ((v(FAST) < 0.5*v(VDD) && v(INN) > fault_cm) ? 1
+ : ((v(FAST) < 0.5*v(VDD) && invert_low_power > 0.5) ? v(trip) - (v(INP) - v(INN))
+ : v(INP) - v(INN) - v(trip)))
rlag FAST fastlag 1meg
clag fastlag VSS {mode_lag/1meg + 1e-18}

xbuffer VDD VSS decide OUT standin_buffer gain={gain} rise={rise} fall={fall}
+ rise04={rise04} fall04={fall04} hold_out={hold_out}
+ low_level={low_level} high_level={high_level} mid_drift={mid_drift}
+ edge_rise={edge_rise} edge_fall={edge_fall}

* bias input sinks the reference, supply current by output state, and
* idd_trip while mid is within a quarter of the supply from mid-supply
rbias IBIAS VSS 500k
bsupply VDD VSS i = abs(gain*v(decide)) < 0.25*v(VDD) ? idd_trip
+ : (v(OUT) > 0.5*v(VDD) ? idd_high : idd_low)
.ends

* mid falls through mid-supply at the trip point and OUT is its logic inverse.
* hold_out from 0 to 1 holds OUT at that fraction of VDD. low_level and
* high_level are OUT's two levels as fractions of VDD, and mid_drift (V/s)
* moves mid away from where the operating point left it. OUT's edges ramp
* linearly over edge_rise and edge_fall, so their 10 to 90% times are 0.8 of
* those.
.subckt standin_buffer VDD VSS DECIDE OUT gain=1e6 rise=10n fall=10n rise04=10n fall04=10n hold_out=-1
+ low_level=0 high_level=1 mid_drift=0 edge_rise=10p edge_fall=10p

* mid is linear and unclipped, because the servo benches cannot find the
* operating point of a clipped node with this gain
bmid mid VSS v = hold_out < 0 ? 0.5*v(VDD) - gain*v(DECIDE) + mid_drift*time : (1 - hold_out)*v(VDD)

* exact delays, one pair for 20 mV and one for overdrives under 1 mV
adecide [DECIDE] [decision] to_digital
.model to_digital adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
aquick decision quick_digital quick_delay
.model quick_delay d_buffer rise_delay={rise} fall_delay={fall}
aslow decision slow_digital slow_delay
.model slow_delay d_buffer rise_delay={rise04} fall_delay={fall04}
aanalog [quick_digital slow_digital] [quick slow] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise={edge_rise} t_fall={edge_fall}

bout OUT VSS v = hold_out < 0 ? v(VDD) * (low_level + (high_level - low_level)*(abs(v(DECIDE)) < 1m ? v(slow) : v(quick)))
+ : hold_out*v(VDD)
.ends
