# Second harmonic at ff_cold against the time step of its own run

Written by `python3 bench/variants.py rf --corner ff_cold --parameter h2_time_step --values 13.5p,6.75p,3.375p --figures h2_dbc,h2_early_dbc,h2_output_dbm,h2_available_dbm --reuse --record runs/time_step_h2_ff_cold.md --title Second harmonic at ff_cold against the time step of its own run` at commit 56689fd with uncommitted changes, from the `rf` deck that `signoff sim` wrote at ff_cold (extracted pa_core, driver and bias as schematics), each value a copy of it with `h2_time_step` changed.

| h2_time_step | h2_dbc | h2_early_dbc | h2_output_dbm | h2_available_dbm | ngspice time (CPU where the run printed it, else wall) |
|---|---|---|---|---|---|
| 13.5p | -32.9214 | -32.9138 | 9.98236 | -13.6172 | 344 s |
| 6.75p | -32.8516 | -32.8443 | 10.0106 | -13.6172 | 431 s |
| 3.375p | -32.8768 | -32.8678 | 10.1485 | -13.6172 | 489 s |
