* Bias start-up from a slow supply ramp

* Copies
* The ramped copy and the copy started by an initial condition run one at a
* time (copy 1, then copy 2), because each holds an extracted core, so the
* 1.2 ms ramp then costs the time points of one core, not two.
.param copy=1
.if (copy == 1)

* Ramped copy
Vramp supply_ramped 0 PWL(0 0 1m {vdd} 1.2m {vdd})
Rramp supply_ramped vdd_ramped 1
Renable_ramped vdd_ramped en_ramped 1k
Vpin_ramped vdd_ramped pin_ramped 0
Xramped en_ramped enb_ramped iref_ramped idrv_ramped vcaso_ramped vcasd_ramped iprot_ramped pin_ramped 0 pa_bias
Vref_ramped dac_ramped iref_ramped 0
* The core's DAC and replica load IREF, its output stack loads VCASO
Xcore_ramped gate_ramped vdd_ramped vcaso_ramped dac_ramped enb_ramped 0 0 0 0 0 vdd_ramped 0 mid_ramped pa_core
Vdrv_ramped idrv_ramped drv_ramped 0
Xdrv_ramped drv_ramped drv_ramped 0 0 sg13_lv_nmos w=5.3u l=0.13u ng=1
* The protection's bias diode loads IPROT
Xprotect_ramped iprot_ramped iprot_ramped 0 0 sg13_hv_nmos w=2u l=2u ng=1

.else

* Forced copy
Vforced supply_forced 0 {vdd}
Rforced supply_forced vdd_forced 1
Renable_forced vdd_forced en_forced 1k
Xforced en_forced enb_forced iref_forced idrv_forced vcaso_forced vcasd_forced iprot_forced vdd_forced 0 pa_bias
Vref_forced dac_forced iref_forced 0
* The core's DAC and replica load IREF, its output stack loads VCASO
Xcore_forced gate_forced vdd_forced vcaso_forced dac_forced enb_forced 0 0 0 0 0 vdd_forced 0 mid_forced pa_core
Vdrv_forced idrv_forced drv_forced 0
Xdrv_forced drv_forced drv_forced 0 0 sg13_lv_nmos w=5.3u l=0.13u ng=1
* The protection's bias diode loads IPROT
Xprotect_forced iprot_forced iprot_forced 0 0 sg13_hv_nmos w=2u l=2u ng=1

* Start both references with current flowing
* The initial condition alone let the flat core fall back to zero at -20 C
* when its own start-up failed, so the bench also draws 5 uA from each PMOS
* gate for the first 20 us, as a tester's start pulse would.
.ic v(xforced.flat_ngate)=0.8 v(xforced.flat_pgate)={vdd-0.9}
.ic v(xforced.gm_ngate)=0.9 v(xforced.gm_pgate)={vdd-0.9}
Ipulse_flat xforced.flat_pgate 0 pwl(0 5u 20u 5u 21u 0)
Ipulse_gm xforced.gm_pgate 0 pwl(0 5u 20u 5u 21u 0)

.endif

* Gear integration, because the trapezoidal rule stalled during the slow ramp
* The tighter tolerance carries the ramp through the start of the reference at
* -20 C, where the default one stalled at about 1 V of supply.
.options method=gear reltol=1e-4

.control
set num_threads=1

* Ramped copy
* The step is held to 0.5 us, because longer ones stalled the run where a
* reference jumps on (near 1 V at -20 C, before its kick took its source from
* VSS) and at ff and 85 C near 0.6 V under the planted start-up fault.
save vref_ramped#branch vdrv_ramped#branch vpin_ramped#branch vcaso_ramped vcasd_ramped
tran 1u 1.2m 0 0.5u
rusage tranpoints

* Average over the settled tail
let measured_iref_ramped = -1
let measured_idrv_ramped = -1
let measured_idd_ramped = -1
let measured_vcaso_ramped = -1
let measured_vcasd_ramped = -1
meas tran measured_iref_ramped avg i(vref_ramped) from=1.15m to=1.2m
meas tran measured_idrv_ramped avg i(vdrv_ramped) from=1.15m to=1.2m
meas tran measured_idd_ramped avg i(vpin_ramped) from=1.15m to=1.2m
meas tran measured_vcaso_ramped avg v(vcaso_ramped) from=1.15m to=1.2m
meas tran measured_vcasd_ramped avg v(vcasd_ramped) from=1.15m to=1.2m

* Refuse a short run or a failed measurement
let time_end = time[length(time) - 1]
if time_end < 1.2m - 1n | measured_iref_ramped = -1 | measured_idrv_ramped = -1 | measured_idd_ramped = -1 | measured_vcaso_ramped = -1 | measured_vcasd_ramped = -1
  echo "error: a measurement of the ramped copy failed"
  quit 1
end
let iref_ua = measured_iref_ramped * 1e6
let idrv_ua = measured_idrv_ramped * 1e6
let idd_ua = measured_idd_ramped * 1e6
echo "iref_ua = $&iref_ua"
echo "idrv_ua = $&idrv_ua"
echo "vcaso_v = $&measured_vcaso_ramped"
echo "vcasd_v = $&measured_vcasd_ramped"
echo "idd_ua = $&idd_ua"
* Values are kept as variables, because the next run starts a new plot.
set iref_ramped = "$&measured_iref_ramped"

* Forced copy
* Its pulse ends at 21 us, and it is read over the same 50 us as the ramped copy.
alterparam copy=2
reset
save vref_forced#branch
tran 1u 0.2m 0 0.5u
let measured_iref_forced = -1
meas tran measured_iref_forced avg i(vref_forced) from=0.15m to=0.2m
let time_end = time[length(time) - 1]
if time_end < 0.2m - 1n | measured_iref_forced < 1e-6
  echo "error: the forced copy's measurement failed or its reference is off"
  quit 1
end
let iref_ramped = $iref_ramped
let iref_ratio = iref_ramped / measured_iref_forced
echo "iref_ratio = $&iref_ratio"

* CPU time of the whole run, for the record
rusage tranpoints
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
