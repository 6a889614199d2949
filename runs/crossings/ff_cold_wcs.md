# Crossing ff_cold_wcs

Written by `make crossings` from `signoff sim bench/crossings.toml startup headroom sp function --corner ff_cold_wcs` (every bench ran), at commit 0e7749a. The runs simulated the extracted pa_core with the driver and the bias as schematics; signoff says "on the schematic" because two of the three cells are schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable, typical corner | at least 10 | 16.577 | dBm | ff_cold_wcs | 16.577 | 16.577 | met on the schematic |
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable | at least 10 | 16.577 | dBm | ff_cold_wcs | 16.577 | 16.577 | met on the schematic |
| Small-signal gain, least over 902 to 928 MHz | at least 18 | 23.331 | dB | ff_cold_wcs | 23.331 | 23.331 | met on the schematic |
| Input return loss S11, greatest over 902 to 928 MHz | at most -10 | -20.187 | dB | ff_cold_wcs | -20.187 | -20.187 | met on the schematic |
| Rollett K, least over 10 MHz to 10 GHz | at least 1 | 1.624 |  | ff_cold_wcs | 1.624 | 1.624 | met on the schematic |
| Bias reference current after a 1 ms supply ramp, as a share of its current when started by an initial condition | at least 0.95 | 1 |  | ff_cold_wcs temp=-20 | 1 | 1 | met on the schematic |
| Least headroom of the DAC, IREF and IDRV feeds, at codes 0, 8, 24 and 31 | at least 0.3 | 0.73113 | V | ff_cold_wcs | 0.73113 | 0.73113 | met on the schematic |
| Output stack current at 0.8 V drain with the lv gate at 1.2 V | at least 45 | 125.6 | mA | ff_cold_wcs | 125.6 | 125.6 | met on the schematic |
| Supply current with EN low after the supply ramp, VDD and VDDPA together | at most 1 | 0.033168 | uA | ff_cold_wcs | 0.033168 | 0.033168 | met on the schematic |
| Largest voltage across a terminal pair of a signal-path sg13_lv device during the ramp with EN low | at most 1.5 | 0.17564 | V | ff_cold_wcs | 0.17564 | 0.17564 | met on the schematic |

row function_tt, met on the schematic: 16.57694 dBm (at least 10) at ff_cold_wcs
row function, met on the schematic: 16.57694 dBm (at least 10) at ff_cold_wcs
row gain, met on the schematic: 23.3314 dB (at least 18) at ff_cold_wcs
row s11, met on the schematic: -20.18746 dB (at most -10) at ff_cold_wcs
row stability, met on the schematic: 1.624049 (at least 1) at ff_cold_wcs
row startup, met on the schematic: 0.999999 (at least 0.95) at ff_cold_wcs temp=-20; 2 values from 1 to 1
row feed_headroom, met on the schematic: 0.731133 V (at least 0.3) at ff_cold_wcs
row stack_current, met on the schematic: 125.5968 mA (at least 45) at ff_cold_wcs
row disabled_current, met on the schematic: 0.03316848 uA (at most 1) at ff_cold_wcs
row lv_disabled, met on the schematic: 0.1756383 V (at most 1.5) at ff_cold_wcs
