# rf at ss_hot with its steps doubled

Written by `python3 bench/variants.py rf --corner ss_hot --parameter step_time --values 0.2u,0.4u --figures p1db_dbm,pae_pct,h2_sweep_dbc,ampm_deg,lv_vmax_v,gain_ss_db,pout_max_dbm --reuse --record runs/step_time_rf_ss_hot.md --title rf at ss_hot with its steps doubled` at commit 7206d95, from the `rf` deck that `signoff sim` wrote at ss_hot (extracted pa_core, driver and bias as schematics), each value a copy of it with `step_time` changed.

| step_time | p1db_dbm | pae_pct | h2_sweep_dbc | ampm_deg | lv_vmax_v | gain_ss_db | pout_max_dbm | ngspice analysis time |
|---|---|---|---|---|---|---|---|---|
| 0.2u | 11.7737 | 27.8375 | -32.4866 | 2.13014 | 1.11286 | 21.8963 | 13.6828 | 592 s |
| 0.4u | 11.7933 | 27.8258 | -32.4743 | 2.12672 | 1.11323 | 21.9091 | 13.6869 | 625 s |
