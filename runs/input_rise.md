# A 500 ns rise of the input at ff_cold

Written by `python3 bench/variants.py input_rise --config bench/input_rise.toml --corner ff_cold --parameter time_step --values 27p,13.5p --figures lv_vmax_v,settled_lv_v,pout_dbm --jobs 2 --record runs/input_rise.md --title A 500 ns rise of the input at ff_cold` at commit ed27129, from the `input_rise` deck that `signoff sim` wrote at ff_cold (extracted pa_core, driver and bias as schematics), each value a copy of it with `time_step` changed.

| time_step | lv_vmax_v | settled_lv_v | pout_dbm | ngspice time (CPU where the run printed it, else wall) |
|---|---|---|---|---|
| 27p | 1.46051 | 1.42958 | 17.1624 | 227 s |
| 13.5p | 1.45768 | 1.41928 | 17.1736 | 439 s |
