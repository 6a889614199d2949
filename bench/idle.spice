* Quiescent supply power

.include pa_fixture.spice

* Terminations
Rsource rfin 0 50
Rload rfout 0 50

.save v(vdd_board) v(vddpa_board) i(vvdd) i(vvddpa)

.control
set num_threads=1
.include trim_search.spice

* Enabled, RF off
tran 1n 2u 0 10n
let supply_power = -v(vdd_board)*i(vvdd) - v(vddpa_board)*i(vvddpa)
meas tran supply_power_mean avg supply_power from=1.5u to=2u
meas tran vddpa_current avg i(vvddpa) from=1.5u to=2u
let power_mw = 1000*supply_power_mean
let iq_ma = -1000*vddpa_current
print power_mw iq_ma

* CPU time of the whole run, for the record
rusage tranpoints
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
