# rf at ff_cold against its time step

Written by `python3 bench/variants.py rf --corner ff_cold --parameter time_step --values 27p,13.5p,6.75p --figures p1db_dbm,pae_pct,gain_ss_db,h2_sweep_dbc,ampm_deg,lv_vmax_v,hv_gate_vmax_v,hv_drain_vmax_v,pout_max_dbm --reuse --record runs/time_step_rf_ff_cold.md --title rf at ff_cold against its time step` at commit 7206d95, from the `rf` deck that `signoff sim` wrote at ff_cold (extracted pa_core, driver and bias as schematics), each value a copy of it with `time_step` changed.

| time_step | p1db_dbm | pae_pct | gain_ss_db | h2_sweep_dbc | ampm_deg | lv_vmax_v | hv_gate_vmax_v | hv_drain_vmax_v | pout_max_dbm | ngspice analysis time |
|---|---|---|---|---|---|---|---|---|---|---|
| 27p | 16.611 | 21.9191 | 23.2343 | -32.4453 | 3.9806 | 1.39943 | 2.54782 | 4.37733 | 17.2108 | 487 s |
| 13.5p | 16.6128 | 21.9207 | 23.2391 | -32.8691 | 3.9349 | 1.39586 | 2.54657 | 4.37784 | 17.2187 | 722 s |
| 6.75p | 16.5978 | 21.9054 | 23.2804 | -32.8161 | 3.9622 | 1.39299 | 2.54776 | 4.37706 | 17.2171 | 1103 s |
