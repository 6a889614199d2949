# A 500 ns rise of the input at ff_cold

Written by `python3 bench/variants.py input_rise --config bench/input_rise.toml --corner ff_cold --parameter time_step --values 27p,13.5p --figures lv_vmax_v,settled_lv_v,pout_dbm --jobs 2 --record runs/input_rise.md --title A 500 ns rise of the input at ff_cold` at commit b4f3983, from the `input_rise` deck that `signoff sim` wrote at ff_cold (extracted pa_core, driver and bias as schematics), each value a copy of it with `time_step` changed.

| time_step | lv_vmax_v | settled_lv_v | pout_dbm | ngspice time (CPU where the run printed it, else wall) |
|---|---|---|---|---|
| 27p | 1.45683 | 1.42476 | 17.1587 | 230 s |
| 13.5p | 1.45405 | 1.41556 | 17.1686 | 501 s |
