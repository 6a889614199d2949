# Crossing ss_cold_high

Written by `make crossings` from `signoff sim bench/crossings.toml startup headroom sp function --corner ss_cold_high` (every bench ran), at commit 84d31c5. The runs simulated the extracted pa_core with the driver and the bias as schematics; signoff says "on the schematic" because two of the three cells are schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable, typical corner | at least 10 | 16.502 | dBm | ss_cold_high | 16.502 | 16.502 | met on the schematic |
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable | at least 10 | 16.502 | dBm | ss_cold_high | 16.502 | 16.502 | met on the schematic |
| Small-signal gain, least over 902 to 928 MHz | at least 18 | 23.612 | dB | ss_cold_high | 23.612 | 23.612 | met on the schematic |
| Input return loss S11, greatest over 902 to 928 MHz | at most -10 | -20.559 | dB | ss_cold_high | -20.559 | -20.559 | met on the schematic |
| Rollett K, least over 10 MHz to 10 GHz | at least 1 | 1.5141 |  | ss_cold_high | 1.5141 | 1.5141 | met on the schematic |
| Bias reference current after a 1 ms supply ramp, as a share of its current when started by an initial condition | at least 0.95 | 1 |  | ss_cold_high temp=-20 | 1 | 1 | met on the schematic |
| Least headroom of the DAC, IREF and IDRV feeds, at codes 0, 8, 24 and 31 | at least 0.3 | 0.73421 | V | ss_cold_high | 0.73421 | 0.73421 | met on the schematic |
| Output stack current at 0.8 V drain with the lv gate at 1.2 V | at least 45 | 111.61 | mA | ss_cold_high | 111.61 | 111.61 | met on the schematic |
| Supply current with EN low after the supply ramp, VDD and VDDPA together | at most 1 | 0.0053439 | uA | ss_cold_high | 0.0053439 | 0.0053439 | met on the schematic |
| Largest voltage across a terminal pair of a signal-path sg13_lv device during the ramp with EN low | at most 1.5 | 0.13958 | V | ss_cold_high | 0.13958 | 0.13958 | met on the schematic |

row function_tt, met on the schematic: 16.50221 dBm (at least 10) at ss_cold_high
row function, met on the schematic: 16.50221 dBm (at least 10) at ss_cold_high
row gain, met on the schematic: 23.61176 dB (at least 18) at ss_cold_high
row s11, met on the schematic: -20.55864 dB (at most -10) at ss_cold_high
row stability, met on the schematic: 1.514065 (at least 1) at ss_cold_high
row startup, met on the schematic: 1 (at least 0.95) at ss_cold_high temp=-20; 2 values from 1 to 1
row feed_headroom, met on the schematic: 0.734212 V (at least 0.3) at ss_cold_high
row stack_current, met on the schematic: 111.611 mA (at least 45) at ss_cold_high
row disabled_current, met on the schematic: 0.005343852 uA (at most 1) at ss_cold_high
row lv_disabled, met on the schematic: 0.1395849 V (at most 1.5) at ss_cold_high
