* Load protection loop

.include pa_fixture.spice

* Cases
* case=1, source step: the 3:1 load from the start at 0 dBm available (full
*   output), -1 dBm from step_at, 0 dBm again from back_at. The settled
*   stresses are read 1 us after the start, as the settled limits ask.
* case=2, load step: 50 ohm, then the 3:1 load from load_at to unload_at,
*   then 50 ohm again, at 0 dBm throughout.
* case=3, enable: EN rises at enable_at into the 3:1 load at 0 dBm, with the
*   supplies up and the RF already on.
* The envelope loop has no carrier at its operating point, so only a
* transient shows its stability.
.param case=1 time_step=54p rise=5n
.param step_at=1.0u back_at=1.25u load_at=0.6u unload_at=1.8u
.param stop_time={case == 2 ? 3.0u : 1.5u}
.param enable_low={case == 3 ? 1 : 0} enable_at=0.3u ramp=0.1u
.csparam run_stop={stop_time} run_time_step={time_step} run_case={case} run_step_at={step_at} run_back_at={back_at}
.csparam run_load_at={load_at} run_unload_at={unload_at} run_enable_at={enable_at}

* Source
* The level steps over 5 ns, because a sudden step in amplitude stalls the
* time step at full drive.
.param rf_on={1 - trimming}
Vlevel level 0 pwl(0 0 {step_at} 0 {step_at + rise} {case == 1 ? -1 : 0} {back_at} {case == 1 ? -1 : 0} {back_at + rise} 0)
Rlevel level 0 1meg
Bsource rf_source 0 V = {rf_on}*min(1, time/{rise})*sqrt(0.4*pwr(10, v(level)/10))*sin(5.749114556e9*time)
Rsource rf_source rfin 50

* Load
* Gamma of reflection at phase_deg, Z = 50(1 + Gamma)/(1 - Gamma), as in the
* mismatch sweep, and 50 ohm beside it. Switches of 1 mohm and 1 Gohm choose
* one; mismatched is 1 while the 3:1 load is on.
.param phase_deg=135 reflection=0.5
.param gamma_re={reflection*cos(phase_deg*0.0174532925199433)} gamma_im={reflection*sin(phase_deg*0.0174532925199433)}
.param load_denominator={(1 - gamma_re)*(1 - gamma_re) + gamma_im*gamma_im}
.param load_resistance={50*(1 - gamma_re*gamma_re - gamma_im*gamma_im)/load_denominator}
.param load_reactance={100*gamma_im/load_denominator}
.param load_inductance={load_reactance > 1e-6 ? load_reactance/5.749114556e9 : 1e-15}
.param load_capacitance={load_reactance < -1e-6 ? -1/(5.749114556e9*load_reactance) : 1e-6}
.csparam deck_load_resistance={load_resistance} deck_load_reactance={load_reactance}
Vmismatched mismatched 0 pwl(0 {case == 2 ? 0 : 1} {load_at} {case == 2 ? 0 : 1} {load_at + 1n} 1 {unload_at} 1 {unload_at + 1n} {case == 2 ? 0 : 1})
Rmismatched mismatched 0 1meg
Bmatched matched 0 V = {1} - v(mismatched)
Rmatched matched 0 1meg
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1g
Vload_sense rfout load_top 0
Smismatched load_top mismatch_top mismatched 0 load_switch
Rload mismatch_top load_middle {load_resistance}
Lload load_middle load_bottom {load_inductance}
Cload load_bottom 0 {load_capacitance}
Smatched load_top match_top matched 0 load_switch
Rmatch match_top 0 50
* The output is AC-coupled on both sides, so these give the DC path
Rload_dc load_bottom 0 1meg
Rload_top_dc load_top 0 1meg

* i(vvddpa) for the trim search
.save v(rfout) i(vload_sense) v(mismatched) v(en) i(vvddpa)
.save v(xapplication.xamplifier.gate) v(xapplication.xamplifier.mid) v(xapplication.vsspa_pad)
.save v(xapplication.xamplifier.xdriver.gate) v(xapplication.xamplifier.xdriver.mid) v(xapplication.vss_pad)
.save v(xapplication.vddpa_pad) v(xapplication.xamplifier.vcaso) v(xapplication.xamplifier.xdriver.drain) v(xapplication.xamplifier.vcasd)
.save v(xapplication.xamplifier.xprotect.ctrl) v(xapplication.xamplifier.xprotect.hold) v(xapplication.xamplifier.xprotect.hold_mid) v(xapplication.xamplifier.xprotect.tap)
.save v(xapplication.xamplifier.xprotect.feed)
.save v(xapplication.xamplifier.xprotect.reference_mid) v(xapplication.xamplifier.xprotect.reference_gate) v(xapplication.xamplifier.idrv)
.save v(xapplication.xamplifier.xcore.replica_mid) v(xapplication.xamplifier.xcore.irep)
.save v(xapplication.vdd_pad) v(xapplication.rfin_pad)

* Trapezoidal integration, as in the rf sweep
.options klu method=trap

.control
set num_threads=1
.include trim_search.spice

tran $&run_time_step $&run_stop 0 $&run_time_step
rusage tranpoints
echo "load_resistance_ohm = $&deck_load_resistance"
echo "load_reactance_ohm = $&deck_load_reactance"

* Waveforms for bench/protect_measure.py
* Terminal pairs, each its own column; wrdata writes a time column before
* each vector's column.
.include lv_pairs.spice
let hv_output_dg = abs(v(xapplication.vddpa_pad) - v(xapplication.xamplifier.vcaso))
let hv_output_gs = abs(v(xapplication.xamplifier.vcaso) - v(xapplication.xamplifier.mid))
let hv_driver_dg = abs(v(xapplication.xamplifier.xdriver.drain) - v(xapplication.xamplifier.vcasd))
let hv_driver_gs = abs(v(xapplication.xamplifier.vcasd) - v(xapplication.xamplifier.xdriver.mid))
let hv_output_ds = abs(v(xapplication.vddpa_pad) - v(xapplication.xamplifier.mid))
let hv_driver_ds = abs(v(xapplication.xamplifier.xdriver.drain) - v(xapplication.xamplifier.xdriver.mid))
* The protection's hv tap follower and its input shunt
let hv_tap_dg = abs(v(xapplication.vdd_pad) - v(xapplication.xamplifier.xprotect.tap))
let hv_tap_gs = abs(v(xapplication.xamplifier.xprotect.tap) - v(xapplication.xamplifier.xprotect.hold))
let hv_shunt_dg = abs(v(xapplication.xamplifier.xprotect.ctrl) - v(xapplication.rfin_pad))
let load_current = i(vload_sense)
let control = v(xapplication.xamplifier.xprotect.ctrl)
wrdata protect_wave.txt v(rfout) load_current control output_ds output_dg output_gs replica_ds replica_dg replica_gs driver_ds driver_dg driver_gs driver_replica_gs hv_output_dg hv_output_gs hv_driver_dg hv_driver_gs hv_output_ds hv_driver_ds detect_ds detect_dg detect_gs detect_db detect_sb reference_ds reference_dg reference_gs reference_gb reference_sb hv_tap_dg hv_tap_gs hv_shunt_dg
echo "case = $&run_case"
echo "step_at_s = $&run_step_at"
echo "back_at_s = $&run_back_at"
echo "load_at_s = $&run_load_at"
echo "unload_at_s = $&run_unload_at"
echo "enable_at_s = $&run_enable_at"

* CPU time of the whole run
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
