* Held trim code drift

.include ../ip/pa_bias.spice
.include ../ip/pa_core.spice

* Conditions
* The supplies are the corner's for the held reading and 2.0 V for the trim
* reading. Code 16 sits in the middle of the codes in use.
.param code=16 supply_now={vdd} supply_pa_now={vddpa}

* Supplies
Vsupply vdd 0 {supply_now}
Vdrain drain 0 {supply_pa_now}

* Enable and trim pins through 1 kohm
Renable vdd en 1k
Vtrim0 trim0_source 0 {supply_now*(floor(code/1) - 2*floor(code/2))}
Vtrim1 trim1_source 0 {supply_now*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2_source 0 {supply_now*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3_source 0 {supply_now*(floor(code/8) - 2*floor(code/16))}
Vtrim4 trim4_source 0 {supply_now*(floor(code/16) - 2*floor(code/32))}
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k

* Bias and core
Xbias en enb iref idrv vcaso vcasd iprot vdd 0 pa_bias
Xprotect_diode iprot iprot 0 0 sg13_hv_nmos w=2u l=2u ng=1 ; the protection's bias diode
Xcore gate drain vcaso iref enb trim0 trim1 trim2 trim3 trim4 vdd 0 mid pa_core

* Driver gate replica as the IDRV load
Xidrv_load idrv idrv 0 0 sg13_lv_nmos w=5.3u l=0.13u ng=1 ; as the driver's replica

.control
set num_threads=1

* Held at the corner
* Each figure is kept in a variable, because the next run starts a new plot.
op
let held_iref_ua = @n.xcore.xdac_diode.nsg13_hv_pmos[ids]*1e6
let held_replica_ua = @n.xcore.xreplica.nsg13_lv_nmos[ids]*1e6
let held_stack_ma = @n.xcore.xoutput_common_source.nsg13_lv_nmos[ids]*1e3
let held_replica_drain_v = v(xcore.replica_mid)
let held_stack_drain_v = v(mid)
let held_dac_v = v(xcore.replica_top)
set held_iref_ua = "$&held_iref_ua"
set held_replica_ua = "$&held_replica_ua"
set held_stack_ma = "$&held_stack_ma"
set held_replica_drain_v = "$&held_replica_drain_v"
set held_stack_drain_v = "$&held_stack_drain_v"
set held_dac_v = "$&held_dac_v"

* Trim reading at 27 C and 2.0 V
alterparam supply_now=2.0
alterparam supply_pa_now=2.0
reset
option temp=27
op
let trim_iref_ua = @n.xcore.xdac_diode.nsg13_hv_pmos[ids]*1e6
let trim_replica_ua = @n.xcore.xreplica.nsg13_lv_nmos[ids]*1e6
let trim_stack_ma = @n.xcore.xoutput_common_source.nsg13_lv_nmos[ids]*1e3
let trim_replica_drain_v = v(xcore.replica_mid)
let trim_stack_drain_v = v(mid)
let trim_dac_v = v(xcore.replica_top)
let held_iref_ua = $held_iref_ua
let held_replica_ua = $held_replica_ua
let held_stack_ma = $held_stack_ma
let held_replica_drain_v = $held_replica_drain_v
let held_stack_drain_v = $held_stack_drain_v
let held_dac_v = $held_dac_v

* Drift from the trim reading to the corner, by stage
* The DAC share is the replica current over IREF, and the stack share the
* stack current over the replica current.
let iref_drift_pct = 100*(held_iref_ua/trim_iref_ua - 1)
let dac_drift_pct = 100*((held_replica_ua/held_iref_ua)/(trim_replica_ua/trim_iref_ua) - 1)
let stack_drift_pct = 100*((held_stack_ma/held_replica_ua)/(trim_stack_ma/trim_replica_ua) - 1)
let total_drift_pct = 100*(held_stack_ma/trim_stack_ma - 1)
let trim_drain_gap_v = trim_stack_drain_v - trim_replica_drain_v
let held_drain_gap_v = held_stack_drain_v - held_replica_drain_v
print trim_iref_ua held_iref_ua trim_replica_ua held_replica_ua trim_stack_ma held_stack_ma
print trim_replica_drain_v held_replica_drain_v trim_stack_drain_v held_stack_drain_v trim_dac_v held_dac_v
print iref_drift_pct dac_drift_pct stack_drift_pct total_drift_pct trim_drain_gap_v held_drain_gap_v

* CPU time of the whole run, for the record
rusage tranpoints
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
