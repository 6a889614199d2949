# function at tt against its time step

Written by `python3 bench/variants.py function --corner tt --parameter time_step --values 36p,18p --figures pout_dbm,pout_early_dbm,turn_on_us,idd_enabled_ma --reuse --record runs/time_step_function_tt.md --title function at tt against its time step` at commit 7206d95, from the `function` deck that `signoff sim` wrote at tt (extracted pa_core, driver and bias as schematics), each value a copy of it with `time_step` changed.

| time_step | pout_dbm | pout_early_dbm | turn_on_us | idd_enabled_ma | ngspice analysis time |
|---|---|---|---|---|---|
| 36p | 15.3957 | 15.3893 | 0.557377 | 34.2351 | 425 s |
| 18p | 15.3914 | 15.3866 | 0.557377 | 34.249 | 649 s |
