# rf at tt against its time step, every lv pair counted

Written by `python3 bench/variants.py rf --corner tt --parameter time_step --values 27p,13.5p --figures lv_vmax_v,p1db_dbm,pae_pct,gain_ss_db --jobs 2 --record runs/time_step_rf_tt.md --title rf at tt against its time step, every lv pair counted` at commit ed27129, each value a whole `signoff sim` run of the `rf` bench at tt (extracted pa_core, driver and bias as schematics) with BENCH_PARAMETERS setting `time_step`; the CPU time is that of its ngspice runs.

| time_step | lv_vmax_v | p1db_dbm | pae_pct | gain_ss_db | ngspice time (CPU where the run printed it, else wall) |
|---|---|---|---|---|---|
| 27p | 1.3581 | 14.8294 | 24.5795 | 22.5112 | 304 s |
| 13.5p | 1.35817 | 14.8262 | 24.592 | 22.5192 | 570 s |
