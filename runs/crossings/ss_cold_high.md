# Crossing ss_cold_high

Written by `make crossings` from `signoff sim bench/crossings.toml startup headroom sp function --corner ss_cold_high` (every bench ran), at commit 8250ef5, on the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable, typical corner | at least 10 | 16.401 | dBm | ss_cold_high | 16.401 | 16.401 | met on the schematic |
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable | at least 10 | 16.401 | dBm | ss_cold_high | 16.401 | 16.401 | met on the schematic |
| Small-signal gain, least over 902 to 928 MHz | at least 18 | 23.607 | dB | ss_cold_high | 23.607 | 23.607 | met on the schematic |
| Input return loss S11, greatest over 902 to 928 MHz | at most -10 | -20.827 | dB | ss_cold_high | -20.827 | -20.827 | met on the schematic |
| Rollett K, least over 10 MHz to 10 GHz | at least 1 | 1.6783 |  | ss_cold_high | 1.6783 | 1.6783 | met on the schematic |
| Bias reference current after a 1 ms supply ramp, as a share of its current when started by an initial condition | at least 0.95 | 1 |  | ss_cold_high temp=-20 | 1 | 1 | met on the schematic |
| Least headroom of the DAC, IREF and IDRV feeds, at codes 0, 8, 24 and 31 | at least 0.3 | 0.75595 | V | ss_cold_high | 0.75595 | 0.75595 | met on the schematic |
| Output stack current at 0.8 V drain with the lv gate at 1.2 V | at least 45 | 109.49 | mA | ss_cold_high | 109.49 | 109.49 | met on the schematic |
| Supply current with EN low after the supply ramp, VDD and VDDPA together | at most 1 | 0.0034209 | uA | ss_cold_high | 0.0034209 | 0.0034209 | met on the schematic |
| Largest voltage across a terminal pair of a signal-path sg13_lv device during the ramp with EN low | at most 1.5 | 0.057652 | V | ss_cold_high | 0.057652 | 0.057652 | met on the schematic |

row function_tt, met on the schematic: 16.40126 dBm (at least 10) at ss_cold_high
row function, met on the schematic: 16.40126 dBm (at least 10) at ss_cold_high
row gain, met on the schematic: 23.6074 dB (at least 18) at ss_cold_high
row s11, met on the schematic: -20.8269 dB (at most -10) at ss_cold_high
row stability, met on the schematic: 1.678276 (at least 1) at ss_cold_high
row startup, met on the schematic: 1 (at least 0.95) at ss_cold_high temp=-20; 2 values from 1 to 1
row feed_headroom, met on the schematic: 0.755946 V (at least 0.3) at ss_cold_high
row stack_current, met on the schematic: 109.4945 mA (at least 45) at ss_cold_high
row disabled_current, met on the schematic: 0.003420931 uA (at most 1) at ss_cold_high
row lv_disabled, met on the schematic: 0.05765188 V (at most 1.5) at ss_cold_high
