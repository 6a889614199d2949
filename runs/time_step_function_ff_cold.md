# function at ff_cold against its time step

Written by `python3 bench/variants.py function --corner ff_cold --parameter time_step --values 36p,54p,27p --figures pout_dbm,pout_early_dbm,turn_on_us,idd_enabled_ma --reuse --record runs/time_step_function_ff_cold.md --title function at ff_cold against its time step` at commit db5519d with uncommitted changes, from the `function` deck that `signoff sim` wrote at ff_cold (extracted pa_core, driver and bias as schematics), each value a copy of it with `time_step` changed.

| time_step | pout_dbm | pout_early_dbm | turn_on_us | idd_enabled_ma | ngspice time (CPU where the run printed it, else wall) |
|---|---|---|---|---|---|
| 36p | 16.7691 | 16.7673 | 0.360656 | 40.6185 | 406 s |
| 54p | 16.7779 | 16.7789 | 0.360656 | 40.629 | 407 s |
| 27p | 16.7675 | 16.7656 | 0.360656 | 40.639 | 545 s |
