* Small-signal S-parameters

.include pa_fixture.spice

* Ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
.include trim_search.spice

* Operating point to 0.01%
* At the default 0.1% the iteration may stop 0.5 mV from the settled bias,
* which moved the gain by 0.02 dB at ff_cold.
option reltol=1e-4

* Band figures
sp lin 27 902meg 928meg
let gain_db = db(s_2_1)
let s11_db = db(s_1_1)
let gain_min_db = vecmin(gain_db)
let s11_max_db = vecmax(s11_db)
print gain_min_db s11_max_db

* Rollett K from 10 MHz to 10 GHz
sp dec 40 10meg 10g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
print k_min delta_max

* Curves for the datasheet's plots
let s11_wide_db = db(s_1_1)
let s21_wide_db = db(s_2_1)
set wr_singlescale
set wr_vecnames
wrdata sp_sweep.txt s11_wide_db s21_wide_db k

* CPU time of the whole run, for the record
rusage tranpoints
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
