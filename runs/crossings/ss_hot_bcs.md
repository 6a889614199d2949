# Crossing ss_hot_bcs

Written by `make crossings` from `signoff sim bench/crossings.toml startup headroom sp function --corner ss_hot_bcs` (every bench ran), at commit 8250ef5, on the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable, typical corner | at least 10 | 12.958 | dBm | ss_hot_bcs | 12.958 | 12.958 | met on the schematic |
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable | at least 10 | 12.958 | dBm | ss_hot_bcs | 12.958 | 12.958 | met on the schematic |
| Small-signal gain, least over 902 to 928 MHz | at least 18 | 21.23 | dB | ss_hot_bcs | 21.23 | 21.23 | met on the schematic |
| Input return loss S11, greatest over 902 to 928 MHz | at most -10 | -31.113 | dB | ss_hot_bcs | -31.113 | -31.113 | met on the schematic |
| Rollett K, least over 10 MHz to 10 GHz | at least 1 | 1.5876 |  | ss_hot_bcs | 1.5876 | 1.5876 | met on the schematic |
| Bias reference current after a 1 ms supply ramp, as a share of its current when started by an initial condition | at least 0.95 | 1 |  | ss_hot_bcs temp=-20 | 1 | 1 | met on the schematic |
| Least headroom of the DAC, IREF and IDRV feeds, at codes 0, 8, 24 and 31 | at least 0.3 | 0.47482 | V | ss_hot_bcs | 0.47482 | 0.47482 | met on the schematic |
| Output stack current at 0.8 V drain with the lv gate at 1.2 V | at least 45 | 88.659 | mA | ss_hot_bcs | 88.659 | 88.659 | met on the schematic |
| Supply current with EN low after the supply ramp, VDD and VDDPA together | at most 1 | 0.012531 | uA | ss_hot_bcs | 0.012531 | 0.012531 | met on the schematic |
| Largest voltage across a terminal pair of a signal-path sg13_lv device during the ramp with EN low | at most 1.5 | 0.037148 | V | ss_hot_bcs | 0.037148 | 0.037148 | met on the schematic |

row function_tt, met on the schematic: 12.9578 dBm (at least 10) at ss_hot_bcs
row function, met on the schematic: 12.9578 dBm (at least 10) at ss_hot_bcs
row gain, met on the schematic: 21.2296 dB (at least 18) at ss_hot_bcs
row s11, met on the schematic: -31.11313 dB (at most -10) at ss_hot_bcs
row stability, met on the schematic: 1.587609 (at least 1) at ss_hot_bcs
row startup, met on the schematic: 1 (at least 0.95) at ss_hot_bcs temp=-20; 2 values from 1 to 1
row feed_headroom, met on the schematic: 0.474818 V (at least 0.3) at ss_hot_bcs
row stack_current, met on the schematic: 88.65919 mA (at least 45) at ss_hot_bcs
row disabled_current, met on the schematic: 0.01253064 uA (at most 1) at ss_hot_bcs
row lv_disabled, met on the schematic: 0.0371479 V (at most 1.5) at ss_hot_bcs
