# rf at ff_cold against its time step

Written by `python3 bench/variants.py rf --corner ff_cold --parameter time_step --values 27p,13.5p,6.75p --figures p1db_dbm,pae_pct,gain_ss_db,h2_dbc,ampm_deg,lv_vmax_v,hv_gate_vmax_v,hv_drain_vmax_v,pout_max_dbm --jobs 3 --record runs/time_step_rf_ff_cold.md --title rf at ff_cold against its time step` at commit 1b025e2, each value a whole `signoff sim` run of the `rf` bench at ff_cold (extracted pa_core, driver and bias as schematics) with BENCH_PARAMETERS setting `time_step`; the CPU time is that of its ngspice runs.

| time_step | p1db_dbm | pae_pct | gain_ss_db | h2_dbc | ampm_deg | lv_vmax_v | hv_gate_vmax_v | hv_drain_vmax_v | pout_max_dbm | ngspice time (CPU where the run printed it, else wall) |
|---|---|---|---|---|---|---|---|---|---|---|
| 27p | 16.5769 | 21.8125 | 23.1358 | -32.3816 | 3.5103 | 1.42915 | 2.44646 | 4.30802 | 17.161 | 547 s |
| 13.5p | 16.5815 | 21.8222 | 23.1426 | -32.7859 | 3.4758 | 1.41889 | 2.44676 | 4.30882 | 17.1715 | 1143 s |
| 6.75p | 16.5725 | 21.8188 | 23.168 | -32.7327 | 3.4926 | 1.41764 | 2.44706 | 4.30836 | 17.1715 | 2517 s |
