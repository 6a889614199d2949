# Crossing ss_cold_high

Written by `make crossings` from `signoff sim bench/crossings.toml startup headroom sp function --corner ss_cold_high` (a bench failed to run, see the log).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable, typical corner | at least 10 | 16.465 | dBm | ss_cold_high | 16.465 | 16.465 | met on the schematic |
| Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable | at least 10 | 16.465 | dBm | ss_cold_high | 16.465 | 16.465 | met on the schematic |
| Small-signal gain, least over 902 to 928 MHz | at least 18 | 24.353 | dB | ss_cold_high | 24.353 | 24.353 | met on the schematic |
| Input return loss S11, greatest over 902 to 928 MHz | at most -10 | -23.046 | dB | ss_cold_high | -23.046 | -23.046 | met on the schematic |
| Rollett K, least over 10 MHz to 10 GHz | at least 1 | 0.86222 |  | ss_cold_high | 0.86222 | 0.86222 | missed on the schematic |
| Bias reference current after a 1 ms supply ramp, as a share of its current when started by an initial condition | at least 0.95 | 1 |  | ss_cold_high temp=-20 | 1 | 1 | met on the schematic |
| Least headroom of the DAC, IREF and IDRV feeds, at codes 0, 8, 24 and 31 | at least 0.3 | 0.14577 | V | ss_cold_high | 0.14577 | 0.14577 | missed on the schematic |
| Output stack current at 0.8 V drain with the lv gate at 1.2 V | at least 45 | 109.5 | mA | ss_cold_high | 109.5 | 109.5 | met on the schematic |
| Supply current with EN low after the supply ramp, VDD and VDDPA together | at most 1 | 0.0031693 | uA | ss_cold_high | 0.0031693 | 0.0031693 | met on the schematic |
| Largest voltage across a terminal pair of a signal-path sg13_lv device during the ramp with EN low | at most 1.5 | 0.057653 | V | ss_cold_high | 0.057653 | 0.057653 | met on the schematic |

row function_tt, met on the schematic: 16.46548 dBm (at least 10) at ss_cold_high
row function, met on the schematic: 16.46548 dBm (at least 10) at ss_cold_high
row gain, met on the schematic: 24.35308 dB (at least 18) at ss_cold_high
row s11, met on the schematic: -23.04632 dB (at most -10) at ss_cold_high
row stability, missed on the schematic: 0.8622181 (at least 1) at ss_cold_high
row startup, met on the schematic: 1 (at least 0.95) at ss_cold_high temp=-20; 2 values from 1 to 1
row feed_headroom, missed on the schematic: 0.145775 V (at least 0.3) at ss_cold_high
row stack_current, met on the schematic: 109.5047 mA (at least 45) at ss_cold_high
row disabled_current, met on the schematic: 0.003169346 uA (at most 1) at ss_cold_high
row lv_disabled, met on the schematic: 0.05765342 V (at most 1.5) at ss_cold_high
