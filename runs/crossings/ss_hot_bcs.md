# Crossing ss_hot_bcs

Written by `make crossings` from `signoff sim bench/crossings.toml startup headroom sp function --corner ss_hot_bcs` (every bench ran), at commit 0e7749a. The runs simulated the extracted pa_core with the driver and the bias as schematics; signoff says "on the schematic" because two of the three cells are schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable, typical corner | at least 10 | 13.159 | dBm | ss_hot_bcs | 13.159 | 13.159 | met on the schematic |
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable | at least 10 | 13.159 | dBm | ss_hot_bcs | 13.159 | 13.159 | met on the schematic |
| Small-signal gain, least over 902 to 928 MHz | at least 18 | 21.344 | dB | ss_hot_bcs | 21.344 | 21.344 | met on the schematic |
| Input return loss S11, greatest over 902 to 928 MHz | at most -10 | -32.352 | dB | ss_hot_bcs | -32.352 | -32.352 | met on the schematic |
| Rollett K, least over 10 MHz to 10 GHz | at least 1 | 1.4065 |  | ss_hot_bcs | 1.4065 | 1.4065 | met on the schematic |
| Bias reference current after a 1 ms supply ramp, as a share of its current when started by an initial condition | at least 0.95 | 1 |  | ss_hot_bcs temp=85 | 1 | 1 | met on the schematic |
| Least headroom of the DAC, IREF and IDRV feeds, at codes 0, 8, 24 and 31 | at least 0.3 | 0.45693 | V | ss_hot_bcs | 0.45693 | 0.45693 | met on the schematic |
| Output stack current at 0.8 V drain with the lv gate at 1.2 V | at least 45 | 90.34 | mA | ss_hot_bcs | 90.34 | 90.34 | met on the schematic |
| Supply current with EN low after the supply ramp, VDD and VDDPA together | at most 1 | 0.014238 | uA | ss_hot_bcs | 0.014238 | 0.014238 | met on the schematic |
| Largest voltage across a terminal pair of a signal-path sg13_lv device during the ramp with EN low | at most 1.5 | 0.08712 | V | ss_hot_bcs | 0.08712 | 0.08712 | met on the schematic |

row function_tt, met on the schematic: 13.15868 dBm (at least 10) at ss_hot_bcs
row function, met on the schematic: 13.15868 dBm (at least 10) at ss_hot_bcs
row gain, met on the schematic: 21.34418 dB (at least 18) at ss_hot_bcs
row s11, met on the schematic: -32.35233 dB (at most -10) at ss_hot_bcs
row stability, met on the schematic: 1.406511 (at least 1) at ss_hot_bcs
row startup, met on the schematic: 0.999999 (at least 0.95) at ss_hot_bcs temp=85; 2 values from 1 to 1
row feed_headroom, met on the schematic: 0.45693 V (at least 0.3) at ss_hot_bcs
row stack_current, met on the schematic: 90.34034 mA (at least 45) at ss_hot_bcs
row disabled_current, met on the schematic: 0.01423841 uA (at most 1) at ss_hot_bcs
row lv_disabled, met on the schematic: 0.0871197 V (at most 1.5) at ss_hot_bcs
