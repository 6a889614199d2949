# rf at ss_hot with its steps doubled

Written by `python3 bench/variants.py rf --corner ss_hot --parameter step_time --values 0.2u,0.4u --figures p1db_dbm,pae_pct,h2_dbc,ampm_deg,lv_vmax_v,gain_ss_db,pout_max_dbm --jobs 1 --record runs/step_time_rf_ss_hot.md --title rf at ss_hot with its steps doubled` at commit f46f5e2 with uncommitted changes, from the `rf` deck that `signoff sim` wrote at ss_hot (extracted pa_core, driver and bias as schematics), each value a copy of it with `step_time` changed.

| step_time | p1db_dbm | pae_pct | h2_dbc | ampm_deg | lv_vmax_v | gain_ss_db | pout_max_dbm | ngspice analysis time |
|---|---|---|---|---|---|---|---|---|
| 0.2u | 11.77 | 27.84 | none | 2.13 | 1.113 | 21.9 | 13.68 | 592 s |
| 0.4u | 11.79 | 27.83 | none | 2.127 | 1.113 | 21.91 | 13.69 | 625 s |
