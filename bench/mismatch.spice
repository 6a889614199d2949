* Load mismatch sweep

.include pa_fixture.spice

* Power steps
* Available power at -6, -3 and 0 dBm, the largest input that the datasheet
* rates. Each step lasts 0.2 us and its last 10 cycles are measured, 5.2 time
* constants of the output gate (36 ns) after the step. The last step runs
* 0.4 us longer, so that its window ends 1 us after the start, where the
* settled limits apply, and its last 91 cycles are measured, for the spur
* search as well.
* The source rises over 5 ns at the start and between steps, because a sudden
* step in amplitude stalls the time step at full drive.
* At 27 ps the hv gate peak read 0.12 V under a run at 13.5 ps at ff_cold and
* 135 deg, without protection (runs/time_step_mismatch_ff_cold.md in d3ff252).
.param step_time=0.2u hold_time=0.3u spur_time=0.1u rise=5n time_step=13.5p
.param rf_on={1 - trimming}
.csparam sweep_step_time={step_time} sweep_hold_time={hold_time} sweep_spur_time={spur_time} sweep_steps=3 sweep_time_step={time_step}
Vlevel level 0 pwl(0 -6 {step_time} -6 {step_time + rise} -3 {2*step_time} -3 {2*step_time + rise} 0 {3*step_time + hold_time + spur_time} 0)
Rlevel level 0 1meg
Bsource rf_source 0 V = {rf_on}*min(1, time/{rise})*sqrt(0.4*pwr(10, v(level)/10))*sin(5.749114556e9*time)
Rsource rf_source rfin 50

* Load
* Reflection reflection at phase_deg, Z = 50(1 + Gamma)/(1 - Gamma): a resistor
* in series with an inductor (X > 0) or a capacitor (X < 0) at 915 MHz.
* reflection=0.5 is a 3:1 VSWR, and reflection=0 the 50 ohm reference.
* Both reactive parts are always in place, so that a copy of the deck with
* another phase needs no other change; the unused one is 1 fH or 1 uF, under
* 0.001 ohm from 915 MHz up.
* The output is AC-coupled on both sides, so the 1 Mohm gives the operating
* point its DC path; it adds under 0.002 ohm at 915 MHz.
.param phase_deg=90 reflection=0.5
.param gamma_re={reflection*cos(phase_deg*0.0174532925199433)} gamma_im={reflection*sin(phase_deg*0.0174532925199433)}
.param load_denominator={(1 - gamma_re)*(1 - gamma_re) + gamma_im*gamma_im}
.param load_resistance={50*(1 - gamma_re*gamma_re - gamma_im*gamma_im)/load_denominator}
.param load_reactance={100*gamma_im/load_denominator}
.param load_inductance={load_reactance > 1e-6 ? load_reactance/5.749114556e9 : 1e-15}
.param load_capacitance={load_reactance < -1e-6 ? -1/(5.749114556e9*load_reactance) : 1e-6}
.csparam deck_load_resistance={load_resistance} deck_load_reactance={load_reactance}
Vload_sense rfout load_top 0
Rload load_top load_middle {load_resistance}
Lload load_middle load_bottom {load_inductance}
Cload load_bottom 0 {load_capacitance}
Rload_dc load_bottom 0 1meg

.save v(level) v(rfout) i(vload_sense) i(vvddpa)
.save v(xapplication.xamplifier.gate) v(xapplication.xamplifier.mid) v(xapplication.vsspa_pad)
.save v(xapplication.xamplifier.xdriver.gate) v(xapplication.xamplifier.xdriver.mid) v(xapplication.vss_pad)
.save v(xapplication.vddpa_pad) v(xapplication.xamplifier.vcaso) v(xapplication.xamplifier.xdriver.drain) v(xapplication.xamplifier.vcasd)

* Trapezoidal integration, as in the rf sweep
.options klu method=trap

.control
set num_threads=1
.include trim_search.spice

* Sweep at 80 points a cycle
let sweep_stop = sweep_steps*sweep_step_time + sweep_hold_time + sweep_spur_time
tran $&sweep_time_step $&sweep_stop 0 $&sweep_time_step
rusage tranpoints
echo "load_resistance_ohm = $&deck_load_resistance"
echo "load_reactance_ohm = $&deck_load_reactance"

* Products for the load's fundamental
let omega = 2*pi*915e6
let period = 1/915e6
let load_vc = v(rfout)*cos(omega*time)
let load_vs = v(rfout)*sin(omega*time)
let load_ic = i(vload_sense)*cos(omega*time)
let load_is = i(vload_sense)*sin(omega*time)

* Terminal pairs of the signal-path lv devices
* As in the rf sweep: drain-source one way, the other pairs both ways
let output_ds = v(xapplication.xamplifier.mid) - v(xapplication.vsspa_pad)
let output_dg = abs(v(xapplication.xamplifier.mid) - v(xapplication.xamplifier.gate))
let output_gs = abs(v(xapplication.xamplifier.gate) - v(xapplication.vsspa_pad))
let driver_ds = v(xapplication.xamplifier.xdriver.mid) - v(xapplication.vss_pad)
let driver_dg = abs(v(xapplication.xamplifier.xdriver.mid) - v(xapplication.xamplifier.xdriver.gate))
let driver_gs = abs(v(xapplication.xamplifier.xdriver.gate) - v(xapplication.vss_pad))

* Terminal pairs of the sg13_hv devices
* The gate oxide is rated 3.3 V; drain-source and drain-body are kept apart,
* because their limits are the breakdown voltages.
let hv_output_dg = abs(v(xapplication.vddpa_pad) - v(xapplication.xamplifier.vcaso))
let hv_output_gs = abs(v(xapplication.xamplifier.vcaso) - v(xapplication.xamplifier.mid))
let hv_driver_dg = abs(v(xapplication.xamplifier.xdriver.drain) - v(xapplication.xamplifier.vcasd))
let hv_driver_gs = abs(v(xapplication.xamplifier.vcasd) - v(xapplication.xamplifier.xdriver.mid))
let hv_output_ds = abs(v(xapplication.vddpa_pad) - v(xapplication.xamplifier.mid))
let hv_output_db = abs(v(xapplication.vddpa_pad) - v(xapplication.vsspa_pad))
let hv_driver_ds = abs(v(xapplication.xamplifier.xdriver.drain) - v(xapplication.xamplifier.xdriver.mid))
let drain = v(xapplication.vddpa_pad)

* Two windows a step
* The measured window ends with the step; the early window is the 10 cycles
* before it, to show that the measured one is settled.
echo "# level_dbm measured start_s end_s v_re v_im i_re i_im lv_vmax_v hv_gate_vmax_v hv_drain_vmax_v drain_peak_v" > mismatch_sweep.txt
let step = 0
while step < sweep_steps
  let window_end = (step + 1)*sweep_step_time
  let window_cycles = 10
  if step = sweep_steps - 1
    let window_end = window_end + sweep_hold_time + sweep_spur_time
    let window_cycles = floor(sweep_spur_time/period)
  end
  let measured = 1
  while measured >= 0
    if measured = 1
      let window_start = window_end - window_cycles*period
    else
      let window_end = window_start
      let window_start = window_end - 10*period
      let window_cycles = 10
    end
    meas tran load_vc_integral integ load_vc from=$&window_start to=$&window_end
    meas tran load_vs_integral integ load_vs from=$&window_start to=$&window_end
    meas tran load_ic_integral integ load_ic from=$&window_start to=$&window_end
    meas tran load_is_integral integ load_is from=$&window_start to=$&window_end
    meas tran output_ds_max max output_ds from=$&window_start to=$&window_end
    meas tran output_dg_max max output_dg from=$&window_start to=$&window_end
    meas tran output_gs_max max output_gs from=$&window_start to=$&window_end
    meas tran driver_ds_max max driver_ds from=$&window_start to=$&window_end
    meas tran driver_dg_max max driver_dg from=$&window_start to=$&window_end
    meas tran driver_gs_max max driver_gs from=$&window_start to=$&window_end
    meas tran hv_output_dg_max max hv_output_dg from=$&window_start to=$&window_end
    meas tran hv_output_gs_max max hv_output_gs from=$&window_start to=$&window_end
    meas tran hv_driver_dg_max max hv_driver_dg from=$&window_start to=$&window_end
    meas tran hv_driver_gs_max max hv_driver_gs from=$&window_start to=$&window_end
    meas tran hv_output_ds_max max hv_output_ds from=$&window_start to=$&window_end
    meas tran hv_output_db_max max hv_output_db from=$&window_start to=$&window_end
    meas tran hv_driver_ds_max max hv_driver_ds from=$&window_start to=$&window_end
    meas tran drain_max max drain from=$&window_start to=$&window_end
    meas tran level_dbm find v(level) at=$&window_start

    * Fourier coefficients over the window's whole cycles
    let scale = 2/(window_cycles*period)
    let v_re = scale*load_vc_integral
    let v_im = scale*load_vs_integral
    let i_re = scale*load_ic_integral
    let i_im = scale*load_is_integral

    * Largest of each kind
    let lv_vmax = output_ds_max
    foreach pair output_dg_max output_gs_max driver_ds_max driver_dg_max driver_gs_max
      let candidate = $pair
      if candidate > lv_vmax
        let lv_vmax = candidate
      end
    end
    let hv_gate_vmax = hv_output_dg_max
    foreach pair hv_output_gs_max hv_driver_dg_max hv_driver_gs_max
      let candidate = $pair
      if candidate > hv_gate_vmax
        let hv_gate_vmax = candidate
      end
    end
    let hv_drain_vmax = hv_output_ds_max
    foreach pair hv_output_db_max hv_driver_ds_max
      let candidate = $pair
      if candidate > hv_drain_vmax
        let hv_drain_vmax = candidate
      end
    end

    echo "$&level_dbm $&measured $&window_start $&window_end $&v_re $&v_im $&i_re $&i_im $&lv_vmax $&hv_gate_vmax $&hv_drain_vmax $&drain_max" >> mismatch_sweep.txt
    let measured = measured - 1
  end
  let step = step + 1
end

* Output waveform for the spur search
* wrdata writes a time column before each vector's column.
wrdata mismatch_output.txt v(rfout)

* CPU time of the whole run, for the record
rusage tranpoints
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
