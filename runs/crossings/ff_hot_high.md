# Crossing ff_hot_high

Written by `make crossings` from `signoff sim bench/crossings.toml startup headroom sp function --corner ff_hot_high` (every bench ran), at commit 84d31c5. The runs simulated the extracted pa_core with the driver and the bias as schematics; signoff says "on the schematic" because two of the three cells are schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable, typical corner | at least 10 | 15.723 | dBm | ff_hot_high | 15.723 | 15.723 | met on the schematic |
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable | at least 10 | 15.723 | dBm | ff_hot_high | 15.723 | 15.723 | met on the schematic |
| Small-signal gain, least over 902 to 928 MHz | at least 18 | 22.207 | dB | ff_hot_high | 22.207 | 22.207 | met on the schematic |
| Input return loss S11, greatest over 902 to 928 MHz | at most -10 | -29.181 | dB | ff_hot_high | -29.181 | -29.181 | met on the schematic |
| Rollett K, least over 10 MHz to 10 GHz | at least 1 | 1.4638 |  | ff_hot_high | 1.4638 | 1.4638 | met on the schematic |
| Bias reference current after a 1 ms supply ramp, as a share of its current when started by an initial condition | at least 0.95 | 1 |  | ff_hot_high temp=85 | 1 | 1 | met on the schematic |
| Least headroom of the DAC, IREF and IDRV feeds, at codes 0, 8, 24 and 31 | at least 0.3 | 0.81964 | V | ff_hot_high | 0.81964 | 0.81964 | met on the schematic |
| Output stack current at 0.8 V drain with the lv gate at 1.2 V | at least 45 | 121.93 | mA | ff_hot_high | 121.93 | 121.93 | met on the schematic |
| Supply current with EN low after the supply ramp, VDD and VDDPA together | at most 1 | 0.059337 | uA | ff_hot_high | 0.059337 | 0.059337 | met on the schematic |
| Largest voltage across a terminal pair of a signal-path sg13_lv device during the ramp with EN low | at most 1.5 | 0.015517 | V | ff_hot_high | 0.015517 | 0.015517 | met on the schematic |

row function_tt, met on the schematic: 15.72299 dBm (at least 10) at ff_hot_high
row function, met on the schematic: 15.72299 dBm (at least 10) at ff_hot_high
row gain, met on the schematic: 22.20651 dB (at least 18) at ff_hot_high
row s11, met on the schematic: -29.1811 dB (at most -10) at ff_hot_high
row stability, met on the schematic: 1.463803 (at least 1) at ff_hot_high
row startup, met on the schematic: 0.999999 (at least 0.95) at ff_hot_high temp=85; 2 values from 1 to 1
row feed_headroom, met on the schematic: 0.819642 V (at least 0.3) at ff_hot_high
row stack_current, met on the schematic: 121.9277 mA (at least 45) at ff_hot_high
row disabled_current, met on the schematic: 0.05933664 uA (at most 1) at ff_hot_high
row lv_disabled, met on the schematic: 0.0155165 V (at most 1.5) at ff_hot_high
