# Crossing ff_hot_low

Written by `make crossings` from `signoff sim bench/crossings.toml startup headroom sp function --corner ff_hot_low` (every bench ran), at commit 56689fd. The runs simulated the extracted pa_core with the driver and the bias as schematics; signoff says "on the schematic" because two of the three cells are schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable, typical corner | at least 10 | 13.712 | dBm | ff_hot_low | 13.712 | 13.712 | met on the schematic |
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable | at least 10 | 13.712 | dBm | ff_hot_low | 13.712 | 13.712 | met on the schematic |
| Small-signal gain, least over 902 to 928 MHz | at least 18 | 21.488 | dB | ff_hot_low | 21.488 | 21.488 | met on the schematic |
| Input return loss S11, greatest over 902 to 928 MHz | at most -10 | -31.201 | dB | ff_hot_low | -31.201 | -31.201 | met on the schematic |
| Rollett K, least over 10 MHz to 10 GHz | at least 1 | 1.4688 |  | ff_hot_low | 1.4688 | 1.4688 | met on the schematic |
| Bias reference current after a 1 ms supply ramp, as a share of its current when started by an initial condition | at least 0.95 | 1 |  | ff_hot_low temp=-20 | 1 | 1 | met on the schematic |
| Least headroom of the DAC, IREF and IDRV feeds, at codes 0, 8, 24 and 31 | at least 0.3 | 0.5666 | V | ff_hot_low | 0.5666 | 0.5666 | met on the schematic |
| Output stack current at 0.8 V drain with the lv gate at 1.2 V | at least 45 | 112.43 | mA | ff_hot_low | 112.43 | 112.43 | met on the schematic |
| Supply current with EN low after the supply ramp, VDD and VDDPA together | at most 1 | 0.052102 | uA | ff_hot_low | 0.052102 | 0.052102 | met on the schematic |
| Largest voltage across a terminal pair of a signal-path sg13_lv device during the ramp with EN low | at most 1.5 | 0.013237 | V | ff_hot_low | 0.013237 | 0.013237 | met on the schematic |

row function_tt, met on the schematic: 13.71199 dBm (at least 10) at ff_hot_low
row function, met on the schematic: 13.71199 dBm (at least 10) at ff_hot_low
row gain, met on the schematic: 21.48823 dB (at least 18) at ff_hot_low
row s11, met on the schematic: -31.20146 dB (at most -10) at ff_hot_low
row stability, met on the schematic: 1.4688 (at least 1) at ff_hot_low
row startup, met on the schematic: 1 (at least 0.95) at ff_hot_low temp=-20; 2 values from 1 to 1
row feed_headroom, met on the schematic: 0.566598 V (at least 0.3) at ff_hot_low
row stack_current, met on the schematic: 112.4283 mA (at least 45) at ff_hot_low
row disabled_current, met on the schematic: 0.05210191 uA (at most 1) at ff_hot_low
row lv_disabled, met on the schematic: 0.01323651 V (at most 1.5) at ff_hot_low
