* RF input rise

.include pa_fixture.spice

* Single rise
* The source holds -25 dBm available until the bias has settled, then its
* level in dBm rises linearly to 0 dBm, the largest input that the datasheet
* rates, and holds there. The output gate bias pumps up in about 45 ns after
* a drive step, so a fast rise overdrives the lv pairs before it settles.
.param rise_time=500n time_step=27p hold_low=0.3u hold_high=0.4u
.param rf_on={1 - trimming}
.csparam run_time_step={time_step} run_start={hold_low} run_stop={hold_low + rise_time + hold_high}
Vlevel level 0 pwl(0 -25 {hold_low} -25 {hold_low + rise_time} 0 {hold_low + rise_time + hold_high} 0)
Rlevel level 0 1meg
Bsource rf_source 0 V = {rf_on}*sqrt(0.4*pwr(10, v(level)/10))*sin(5.749114556e9*time)
Rsource rf_source rfin 50
Rload rfout 0 50

* i(vvddpa) for the trim search
.save v(level) v(rfout) i(vvddpa)
.save v(xapplication.xamplifier.gate) v(xapplication.xamplifier.mid) v(xapplication.vsspa_pad)
.save v(xapplication.xamplifier.xdriver.gate) v(xapplication.xamplifier.xdriver.mid) v(xapplication.vss_pad)
.save v(xapplication.xamplifier.xprotect.hold_mid) v(xapplication.xamplifier.xprotect.feed)
.save v(xapplication.xamplifier.xprotect.reference_mid) v(xapplication.xamplifier.xprotect.reference_gate) v(xapplication.xamplifier.idrv)
.save v(xapplication.xamplifier.xcore.replica_mid) v(xapplication.xamplifier.xcore.irep)

* Trapezoidal integration, as in the rf sweep
.options klu method=trap

.control
set num_threads=1
.include trim_search.spice

tran $&run_time_step $&run_stop 0 $&run_time_step
rusage tranpoints

* Terminal pairs of every lv device
.include lv_pairs.spice

* Largest pair from the start of the rise, and over the last 10 cycles
let period = 1/915e6
let settled_start = run_stop - 10*period
let lv_vmax = 0
let settled_lv = 0
foreach pair output_dg output_ds output_gs replica_dg replica_ds replica_gs driver_dg driver_ds driver_gs driver_replica_gs detect_dg detect_ds detect_db detect_gs detect_sb reference_dg reference_ds reference_gs reference_gb reference_sb
  meas tran pair_max max $pair from=$&run_start to=$&run_stop
  meas tran pair_settled max $pair from=$&settled_start to=$&run_stop
  if pair_max > lv_vmax
    let lv_vmax = pair_max
    set lv_pair = $pair
  end
  if pair_settled > settled_lv
    let settled_lv = pair_settled
  end
end
echo "lv_worst_pair: $lv_pair"
echo "lv_vmax_v = $&lv_vmax"
echo "settled_lv_v = $&settled_lv"

* Output at the end, for the record
let omega = 2*pi*915e6
let out_c = v(rfout)*cos(omega*time)
let out_s = v(rfout)*sin(omega*time)
meas tran out_c_integral integ out_c from=$&settled_start to=$&run_stop
meas tran out_s_integral integ out_s from=$&settled_start to=$&run_stop
let out1 = 2/(10*period)*(out_c_integral + j(out_s_integral))
let pout_dbm = 10*log10(0.5*mag(out1)^2/50) + 30
echo "pout_dbm = $&pout_dbm"

* CPU time of the whole run
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
