# The input rise's settled window against its hold at 0 dBm

Written by `python3 bench/variants.py input_rise --config bench/input_rise.toml --corner ff_cold --parameter hold_high --values 0.4u,0.2u --figures lv_vmax_v,settled_lv_v,pout_dbm --jobs 1 --record runs/input_rise_settling.md --title The input rise's settled window against its hold at 0 dBm` at commit ed27129, from the `input_rise` deck that `signoff sim` wrote at ff_cold (extracted pa_core, driver and bias as schematics), each value a copy of it with `hold_high` changed.

| hold_high | lv_vmax_v | settled_lv_v | pout_dbm | ngspice time (CPU where the run printed it, else wall) |
|---|---|---|---|---|
| 0.4u | 1.46051 | 1.42958 | 17.1624 | 243 s |
| 0.2u | 1.46051 | 1.42784 | 17.1614 | 185 s |
