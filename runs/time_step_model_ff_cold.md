# model at ff_cold against its time step

Written by `python3 bench/variants.py model --corner ff_cold --parameter time_step --values 54p,27p --figures p1db_error_db,imd3_dbc,transistor_p1db_dbm,model_p1db_dbm,transistor_gain_ss_db,transistor_pae_pct,trim_code --reuse --record runs/time_step_model_ff_cold.md --title model at ff_cold against its time step` at commit db5519d with uncommitted changes, each value a whole `signoff sim` run of the `model` bench at ff_cold (extracted pa_core, driver and bias as schematics) with MODEL_TIME_STEP set to it; the CPU time is that of its ngspice runs.

| time_step | p1db_error_db | imd3_dbc | transistor_p1db_dbm | model_p1db_dbm | transistor_gain_ss_db | transistor_pae_pct | trim_code | ngspice time (CPU where the run printed it, else wall) |
|---|---|---|---|---|---|---|---|---|
| 54p | 0.0123647 | -39.6234 | 16.7069 | 16.6945 | 23.0391 | 22.1161 | 6 | 413 s |
| 27p | 0.010852 | -39.2039 | 16.6733 | 16.6625 | 23.0542 | 22.1207 | 6 | 558 s |
