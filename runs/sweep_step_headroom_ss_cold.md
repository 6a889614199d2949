# headroom at ss_cold against its sweep step

Written by `python3 bench/variants.py headroom --corner ss_cold --parameter sweep_step --values 25m,10m,5m --figures feed_headroom_min_v,headroom_iref_v,headroom_idrv_v,headroom_dac_v0,headroom_dac_v31,stack_ma_at_0v8 --reuse --record runs/sweep_step_headroom_ss_cold.md --title headroom at ss_cold against its sweep step` at commit db5519d with uncommitted changes, from the `headroom` deck that `signoff sim` wrote at ss_cold (extracted pa_core, driver and bias as schematics), each value a copy of it with `sweep_step` changed.

| sweep_step | feed_headroom_min_v | headroom_iref_v | headroom_idrv_v | headroom_dac_v0 | headroom_dac_v31 | stack_ma_at_0v8 | ngspice time (CPU where the run printed it, else wall) |
|---|---|---|---|---|---|---|---|
| 25m | 0.485702 | 0.485702 | 0.946804 | 0.668327 | 0.58103 | 104.086 | 167 s |
| 10m | 0.486236 | 0.486236 | 0.94831 | 0.66926 | 0.584839 | 104.086 | 192 s |
| 5m | 0.486324 | 0.486324 | 0.94746 | 0.66976 | 0.583702 | 104.086 | 226 s |
