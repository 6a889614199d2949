* RF power sweep

.include pa_fixture.spice

* Power steps
* Available power from -19 dBm to 0 dBm, the largest input that the
* datasheet rates, 3 dB a step above the small-signal level. rf_measure.py
* interpolates between steps with a monotone cubic. Each step lasts 0.2 us
* and its last 10 cycles are measured, so the window starts more than five
* time constants (36 ns, the output gate) after the step. Each rise takes
* 5 ns, because a sudden step in amplitude stalls the time step at full drive.
* bench/segments.py runs the steps as segments, each its own run from the
* operating point; lead_time lengthens a segment's first step, whose bias
* starts from RF off.
.param step_time=0.2u rise=5n time_step=27p lead_time=0 steps=7
.param level1=-19 level2=-15 level3=-12 level4=-9 level5=-6 level6=-3 level7=0
.param rf_on={1 - trimming}
.csparam sweep_step_time={step_time} sweep_steps={steps} sweep_time_step={time_step} sweep_lead={lead_time}
Vlevel level 0 pwl(0 {level1} {lead_time + step_time} {level1} {lead_time + step_time + rise} {level2} {lead_time + 2*step_time} {level2} {lead_time + 2*step_time + rise} {level3} {lead_time + 3*step_time} {level3} {lead_time + 3*step_time + rise} {level4} {lead_time + 4*step_time} {level4} {lead_time + 4*step_time + rise} {level5} {lead_time + 5*step_time} {level5} {lead_time + 5*step_time + rise} {level6} {lead_time + 6*step_time} {level6} {lead_time + 6*step_time + rise} {level7} {lead_time + 7*step_time} {level7})
Rlevel level 0 1meg
Bsource rf_source 0 V = {rf_on}*min(1, time/{rise})*sqrt(0.4*pwr(10, v(level)/10))*sin(5.749114556e9*time)
Rsource rf_source rfin 50
Rload rfout 0 50

.save v(level) v(rf_source) v(rfin) v(rfout) v(vdd_board) v(vddpa_board) i(vvdd) i(vvddpa)
.save v(xapplication.xamplifier.gate) v(xapplication.xamplifier.mid) v(xapplication.vsspa_pad)
.save v(xapplication.xamplifier.xdriver.gate) v(xapplication.xamplifier.xdriver.mid) v(xapplication.vss_pad)
.save v(xapplication.vddpa_pad) v(xapplication.xamplifier.vcaso) v(xapplication.xamplifier.xdriver.drain) v(xapplication.xamplifier.vcasd)
.save v(xapplication.xamplifier.xprotect.hold_mid) v(xapplication.xamplifier.xprotect.feed)
.save v(xapplication.xamplifier.xprotect.reference_mid) v(xapplication.xamplifier.xprotect.reference_gate) v(xapplication.xamplifier.idrv)
.save v(xapplication.xamplifier.xcore.replica_mid) v(xapplication.xamplifier.xcore.irep)

* Trapezoidal integration
* Gear's numerical damping read the output 0.05 dB low and the second
* harmonic 6 dB high at this step; the trapezoidal rule moves each by under
* 0.01 dB and 0.4 dB when the step is halved.
.options klu method=trap

.control
set num_threads=1
.include trim_search.spice

* Sweep at 40 points a cycle
let sweep_stop = sweep_lead + sweep_steps*sweep_step_time
tran $&sweep_time_step $&sweep_stop 0 $&sweep_time_step
rusage tranpoints

* Products for the fundamental and second harmonic
let omega = 2*pi*915e6
let period = 1/915e6
let out_c1 = v(rfout)*cos(omega*time)
let out_s1 = v(rfout)*sin(omega*time)
let out_c2 = v(rfout)*cos(2*omega*time)
let out_s2 = v(rfout)*sin(2*omega*time)
let input_current = (v(rf_source) - v(rfin))/50
let in_vc = v(rfin)*cos(omega*time)
let in_vs = v(rfin)*sin(omega*time)
let in_ic = input_current*cos(omega*time)
let in_is = input_current*sin(omega*time)
let supply_power = -v(vdd_board)*i(vvdd) - v(vddpa_board)*i(vvddpa)

* Terminal pairs of every lv device
.include lv_pairs.spice

* One line a step
echo "# pin_dbm pout_dbm phase_deg pdc_mw h2_dbc lv_vmax_v" > rf_sweep.txt
let step = 0
while step < sweep_steps
  let window_end = sweep_lead + (step + 1)*sweep_step_time
  let window_start = window_end - 10*period
  meas tran out_c1_integral integ out_c1 from=$&window_start to=$&window_end
  meas tran out_s1_integral integ out_s1 from=$&window_start to=$&window_end
  meas tran out_c2_integral integ out_c2 from=$&window_start to=$&window_end
  meas tran out_s2_integral integ out_s2 from=$&window_start to=$&window_end
  meas tran in_vc_integral integ in_vc from=$&window_start to=$&window_end
  meas tran in_vs_integral integ in_vs from=$&window_start to=$&window_end
  meas tran in_ic_integral integ in_ic from=$&window_start to=$&window_end
  meas tran in_is_integral integ in_is from=$&window_start to=$&window_end
  meas tran supply_power_mean avg supply_power from=$&window_start to=$&window_end

  * Fourier coefficients over 10 cycles
  let scale = 2/(10*period)
  let out1 = scale*(out_c1_integral + j(out_s1_integral))
  let out2 = scale*(out_c2_integral + j(out_s2_integral))
  let vin = scale*(in_vc_integral + j(in_vs_integral))
  let iin = scale*(in_ic_integral + j(in_is_integral))
  let pin_w = 0.5*real(vin*conj(iin))
  let pout_w = 0.5*mag(out1)^2/50
  let pin_dbm = 10*log10(pin_w) + 30
  let pout_dbm = 10*log10(pout_w) + 30
  let phase_deg = 180/pi*(ph(out1) - ph(vin))
  let pdc_mw = 1000*supply_power_mean
  let h2_dbc = 20*log10(mag(out2)/mag(out1))

  * Largest lv terminal-pair voltage, and its pair
  let lv_vmax = 0
  foreach pair output_dg output_ds output_gs replica_dg replica_ds replica_gs driver_dg driver_ds driver_gs driver_replica_gs detect_dg detect_ds detect_db detect_gs detect_sb reference_dg reference_ds reference_gs reference_gb reference_sb
    meas tran pair_max max $pair from=$&window_start to=$&window_end
    if pair_max > lv_vmax
      let lv_vmax = pair_max
      set lv_pair = $pair
    end
  end
  echo "lv_worst_pair step $&step: $lv_pair"

  echo "$&pin_dbm $&pout_dbm $&phase_deg $&pdc_mw $&h2_dbc $&lv_vmax" >> rf_sweep.txt
  let step = step + 1
end

* Largest sg13_hv terminal-pair voltages over the whole sweep
* The gate oxide is rated 3.3 V. The drain-source and drain-body pairs are
* printed apart, because their limits are the breakdown voltages.
let hv_output_dg = v(xapplication.vddpa_pad) - v(xapplication.xamplifier.vcaso)
let hv_output_gs = v(xapplication.xamplifier.vcaso) - v(xapplication.xamplifier.mid)
let hv_output_ds = v(xapplication.vddpa_pad) - v(xapplication.xamplifier.mid)
let hv_output_db = v(xapplication.vddpa_pad) - v(xapplication.vsspa_pad)
let hv_driver_dg = v(xapplication.xamplifier.xdriver.drain) - v(xapplication.xamplifier.vcasd)
let hv_driver_gs = v(xapplication.xamplifier.vcasd) - v(xapplication.xamplifier.xdriver.mid)
let hv_driver_ds = v(xapplication.xamplifier.xdriver.drain) - v(xapplication.xamplifier.xdriver.mid)
let hv_gate_high = vecmax(abs(hv_output_dg))
foreach pair hv_output_gs hv_driver_dg hv_driver_gs
  let candidate = vecmax(abs($pair))
  if candidate > hv_gate_high
    let hv_gate_high = candidate
  end
end
let hv_drain_high = vecmax(abs(hv_output_ds))
foreach pair hv_output_db hv_driver_ds
  let candidate = vecmax(abs($pair))
  if candidate > hv_drain_high
    let hv_drain_high = candidate
  end
end
echo "hv_gate_vmax_v = $&hv_gate_high"
echo "hv_drain_vmax_v = $&hv_drain_high"

* CPU time of the whole run, for the record
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
