* Whole-circuit function

.include pa_fixture.spice

* Supply ramp, then enable
* Two runs: the supply ramp with EN held low, then the enable edge with the
* supplies up. EN stays low 1.5 us after the ramp, so the disabled current
* has settled.
.param ramp=2u ramp_from=0 enable_low=1 enable_at=3.5u rf_on=0

* Signal
* -5 dBm available from 50 ohm at 915 MHz, from 0.1 us before the enable edge
.param rf_amplitude={(1 - trimming)*rf_on*sqrt(0.4*pwr(10, -0.5))}
Vsource rf_source 0 dc 0 sin(0 {rf_amplitude} 915meg {enable_at - 0.1u})
Rsource rf_source rfin 50
Rload rfout 0 50

.save v(rfout) v(vdd_board) v(vddpa_board) i(vvdd) i(vvddpa)
.save v(xapplication.xamplifier.gate) v(xapplication.xamplifier.mid) v(xapplication.vsspa_pad)
.save v(xapplication.xamplifier.xdriver.gate) v(xapplication.xamplifier.xdriver.mid) v(xapplication.vss_pad)

* Trapezoidal integration at 30 points a cycle
* At 50 ps, Gear's rule read the output 0.12 dB low; at 36 ps the trapezoidal
* rule reads it within 0.003 dB of a run at 13.5 ps (tt, extracted).
.param time_step=36p
.csparam run_time_step={time_step}

* Parts
* part 1 is the ramp with EN low, part 2 the enable edge, and 0 runs both in
* turn; bench/segments.py runs the two parts at once.
.param part=0
.csparam run_part={part}

* Enabled run
* The row reads the last 20 cycles, 1.05 us after the enable edge, and the
* same window 0.25 us earlier shows that the output had settled.
.param enabled_stop=1.15u early_by=0.25u
.csparam run_enabled_stop={enabled_stop} run_early_by={early_by}
.options klu method=trap

.control
set num_threads=1
.include trim_search.spice

if run_part <> 2
  * Ramp and disabled hold, RF off
  * ngspice caps the time step at the print step, so the ramp runs on its own
  * with a 1 ns step; at 50 ps it took a quarter of the run's time.
  tran 1n 3.5u
  rusage tranpoints

  * Disabled state, RF off
  let supply_current = -i(vvdd) - i(vvddpa)
  meas tran disabled_current avg supply_current from=3.2u to=3.4u
  let idd_disabled_ua = 1e6*disabled_current
  let output_ds = v(xapplication.xamplifier.mid) - v(xapplication.vsspa_pad)
  let output_dg = v(xapplication.xamplifier.mid) - v(xapplication.xamplifier.gate)
  let driver_ds = v(xapplication.xamplifier.xdriver.mid) - v(xapplication.vss_pad)
  let driver_dg = v(xapplication.xamplifier.xdriver.mid) - v(xapplication.xamplifier.xdriver.gate)
  meas tran output_ds_disabled max output_ds from=0 to=3.5u
  meas tran output_dg_disabled max output_dg from=0 to=3.5u
  meas tran driver_ds_disabled max driver_ds from=0 to=3.5u
  meas tran driver_dg_disabled max driver_dg from=0 to=3.5u
  let lv_disabled_max_v = output_ds_disabled
  foreach pair output_dg_disabled driver_ds_disabled driver_dg_disabled
    let candidate = $pair
    if candidate > lv_disabled_max_v
      let lv_disabled_max_v = candidate
    end
  end
  print idd_disabled_ua lv_disabled_max_v
end

if run_part <> 1
  * Enable edge at 0.1 us from the disabled state, supplies up, RF on
  alterparam ramp_from=1
  alterparam ramp=50n
  alterparam enable_at=0.1u
  alterparam rf_on=1
  reset
  tran $&run_time_step $&run_enabled_stop 0 $&run_time_step
  rusage tranpoints
  let supply_current = -i(vvdd) - i(vvddpa)

  * Output power over the last 20 cycles
  let omega = 2*pi*915e6
  let window = 20/915e6
  let window_start = run_enabled_stop - window
  let out_c1 = v(rfout)*cos(omega*time)
  let out_s1 = v(rfout)*sin(omega*time)
  meas tran out_c1_integral integ out_c1 from=$&window_start to=$&run_enabled_stop
  meas tran out_s1_integral integ out_s1 from=$&window_start to=$&run_enabled_stop
  let amplitude = 2/window*sqrt(out_c1_integral^2 + out_s1_integral^2)
  let pout_dbm = 10*log10(0.5*amplitude^2/50) + 30
  meas tran enabled_current avg supply_current from=$&window_start to=$&run_enabled_stop
  let idd_enabled_ma = 1000*enabled_current
  print pout_dbm idd_enabled_ma

  * Same window earlier, to show that the output had settled
  let early_start = window_start - run_early_by
  let early_end = run_enabled_stop - run_early_by
  meas tran early_c1_integral integ out_c1 from=$&early_start to=$&early_end
  meas tran early_s1_integral integ out_s1 from=$&early_start to=$&early_end
  let early_amplitude = 2/window*sqrt(early_c1_integral^2 + early_s1_integral^2)
  let pout_early_dbm = 10*log10(0.5*early_amplitude^2/50) + 30
  print pout_early_dbm

  * Turn-on time
  * Output power in windows of ten cycles from the enable edge. The turn-on
  * time ends with the last window more than 0.2 dB from the settled output.
  let window = 10/915e6
  let window_start = 0.1u
  let outside_until = 0.1u
  while window_start + window <= run_enabled_stop
    let window_end = window_start + window
    meas tran window_c1 integ out_c1 from=$&window_start to=$&window_end
    meas tran window_s1 integ out_s1 from=$&window_start to=$&window_end
    let window_amplitude = 2/window*sqrt(window_c1^2 + window_s1^2)
    let window_dbm = 10*log10(0.5*window_amplitude^2/50 + 1e-30) + 30
    if abs(window_dbm - pout_dbm) > 0.2
      let outside_until = window_end
    end
    let window_start = window_end
  end
  let turn_on_us = 1e6*(outside_until - 0.1u)
  print turn_on_us
end

* CPU time of the whole run, for the record
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
