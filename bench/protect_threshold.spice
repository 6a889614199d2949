* Protection threshold

.include ../ip/pa_bias.spice
.include ../ip/pa_protect.spice

* Ramps
* Each input ramps its 915 MHz swing, with the loop open (the shunt drives a
* 50 ohm source), and the trip is where the control first passes ramp_mark.
* The control lags the trip: against ramps three times slower, the trips read
* 0.034 V (drain) and 0.008 V (MID) higher at ff_cold, and 108 ps reads
* within 0.002 V of 54 ps (doc/design_notes.md).
* sense=2 ramps MID about its DC with the drain quiet; sense=1 ramps the drain
* about VDDPA with MID at its DC.
.param sense=2 time_step=108p ramp_time=1.0u settle=0.2u ramp_mark=0.1
.param drain_from=2.0 drain_to=3.0 mid_dc=0.66 mid_from=0.4 mid_to=1.0
.csparam run_time_step={time_step} run_stop={settle + ramp_time} run_settle={settle} run_ramp_time={ramp_time}
.csparam run_mark={ramp_mark} run_drain_from={drain_from} run_drain_to={drain_to}
.csparam run_mid_from={mid_from} run_mid_to={mid_to} run_mid_dc={mid_dc}

* Supplies and enable
Vsupply vdd 0 {vdd}
Renable vdd en 1k
* IREF sinks from a copy of the DAC's reference diode. Tied to VDD instead,
* the IREF sink's cascode sat at 1.8 V drain-source, where the kit's model
* cut the time step to a third and each point cost eight times as much.
Xiref_load iref iref vdd vdd sg13_hv_pmos w=42u l=2u ng=6 ; as Xdac_diode in pa_core
Xidrv_load idrv idrv 0 0 sg13_lv_nmos w=5.3u l=0.13u ng=1 ; as the driver's replica

* Swings
Vramp ramp 0 pwl(0 0 {settle} 0 {settle + ramp_time} 1)
Rramp ramp 0 1meg
Bdrain drain 0 V = {vddpa} + ({sense} == 1 ? {drain_from} + ({drain_to} - {drain_from})*v(ramp) : 0)*sin(5.749114556e9*time)
Bmid mid 0 V = {mid_dc} + ({sense} == 2 ? {mid_from} + ({mid_to} - {mid_from})*v(ramp) : 0)*sin(5.749114556e9*time)

* Source at the input
Rsource rfin 0 50

Xbias en enb iref idrv vcaso vcasd iprot vdd 0 pa_bias
* The output cascode gate's bypass
Cvcaso vcaso 0 10p
Xprotect rfin mid drain vcaso vcasd iprot enb vdd 0 0 pa_protect

.save v(ramp) v(xprotect.ctrl) v(vcaso)
.options klu method=trap

.control
set num_threads=1
* MID ramp, then drain ramp, so that a drain trip beyond its ramp, whose
* measure then stops the script, still leaves the MID trip
tran $&run_time_step $&run_stop 0 $&run_time_step
meas tran vcaso_v avg v(vcaso) from=$&run_settle to=$&run_stop
meas tran mid_mark_time when v(xprotect.ctrl)=$&run_mark rise=1
let mid_trip_v = run_mid_dc + run_mid_from + (run_mid_to - run_mid_from)*(mid_mark_time - run_settle)/run_ramp_time
echo "mid_trip_v = $&mid_trip_v"
alterparam sense=1
reset
tran $&run_time_step $&run_stop 0 $&run_time_step
shell sh $ROOT/bench/cpu_time.sh
meas tran drain_mark_time when v(xprotect.ctrl)=$&run_mark rise=1
let drain_trip_v = run_drain_from + (run_drain_to - run_drain_from)*(drain_mark_time - run_settle)/run_ramp_time
echo "drain_trip_v = $&drain_trip_v"
.endc

.end
