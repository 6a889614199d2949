* Output stack headroom

.include ../ip/pa_bias.spice
.include ../ip/pa_core.spice

.param code=0

* More DC iterations
* The disabled knee core leaves the replica shift mirror with leakage alone at
* ss_cold, and the first point of a sweep then failed to converge. A sweep
* point that fails its 50 iterations falls back to a transient operating
* point, which left one point of the IREF sweep 0.7% off at ss_cold and read a
* knee of 0.07 V; itl2 gives sweep points as many iterations as the op.
.option itl1=1000 itl2=1000

* Sweep step
* The knee is read between points, so 25 mV steps do; each point costs about
* 0.2 s on the extracted core, because the knee needs many iterations.
.param sweep_step=25m
.csparam knee_step={sweep_step}

* Supplies
Vsupply vdd 0 {vdd}
Vdrain drain 0 {vddpa}

* Enable and trim pins through 1 kohm
Renable vdd en 1k
Vtrim0 trim0_source 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vtrim1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim4 trim4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k

* Bias and core
* Each feed passes through a 0 V source. Sweeping that source takes voltage
* away from the feed, and the headroom is the voltage taken when the feed's
* current has fallen 1% below the line of its own output conductance.
* The DAC output is inside the core, so its feed is taken by lifting the
* core's ground instead, and its current is the core's VDD current less IREF.
Xbias en enb iref_sink idrv_source vcaso vcasd iprot vdd 0 pa_bias
Xprotect_diode iprot iprot 0 0 sg13_hv_nmos w=2u l=2u ng=1 ; the protection's bias diode
Viref_shift iref_dac iref_sink 0
Vcore_supply vdd vdd_core 0
Vcore_lift core_ground 0 0
Xcore gate drain vcaso iref_dac enb trim0 trim1 trim2 trim3 trim4 vdd_core core_ground mid pa_core

* Driver gate replica as the IDRV load
Vidrv_shift idrv_source idrv_diode 0
Xidrv_load idrv_diode idrv_diode 0 0 sg13_lv_nmos w=5.3u l=0.13u ng=1 ; as the driver's replica

* Stack at its knee, gate driven
* A second core with its DAC disabled, so that the source alone sets the gate
Vknee_gate knee_gate 0 1.2
Vknee_drain knee_drain 0 0.8
Xknee knee_gate knee_drain vcaso vdd vdd 0 0 0 0 0 vdd 0 knee_mid pa_core

.control
set num_threads=1

* Reference, cascode gate and knee
alterparam code=31
reset
op
let iref_ua = i(viref_shift)*1e6
let idrv_ua = i(vidrv_shift)*1e6
let vcaso_v = v(vcaso)
let stack_ma_at_0v8 = -i(vknee_drain)*1e3
print iref_ua idrv_ua vcaso_v stack_ma_at_0v8

* Knee of a feed
* The headroom is the voltage taken from the feed when its current has fallen
* 1% below the line of its own output conductance. The least of every feed is
* kept in a variable, because each sweep starts a new plot.
set feed_min = 10

* IREF sink
dc viref_shift 0 1.5 $&knee_step
let current = i(viref_shift)
.include headroom_knee.spice
meas dc headroom_iref_v when knee=0 cross=1
let candidate = headroom_iref_v
.include headroom_least.spice

* IDRV source
dc vidrv_shift 0 1.5 $&knee_step
let current = i(vidrv_shift)
.include headroom_knee.spice
meas dc headroom_idrv_v when knee=0 cross=1
let candidate = headroom_idrv_v
.include headroom_least.spice

* DAC at codes 0, 8, 24 and 31
foreach code 0 8 24 31
  alterparam code=$code
  reset
  op
  dc vcore_lift 0 1.5 $&knee_step
  let current = i(vcore_supply) - i(viref_shift)
  .include headroom_knee.spice
  meas dc headroom_dac_v$code when knee=0 cross=1
  let candidate = headroom_dac_v$code
  .include headroom_least.spice
end

let feed_headroom_min_v = $feed_min
print feed_headroom_min_v

* CPU time of the whole run, for the record
rusage tranpoints
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
