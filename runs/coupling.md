# Cascode coupling

Written by `python3 bench/coupling_record.py` from runs at commit bf04412 and dca2f71. Each share is a copy of the project with a cap_cmim from DRAIN to VCASO beside the core, on its ports in `pa_top`, and the string resistor above VCASD shortened so that VCASO comes down. The rf figures are `signoff sim signoff/ikastack.toml rf --corner ss_hot` in that copy (extracted pa_core, driver, bias and protection as schematics, the protection loop closed). The stresses are `signoff sim bench/mismatch.toml mismatch --corner ff_cold` in a second copy, with the deck's load at 3:1 and 135 deg and the protection's shunt held off (its loads stay), and a copy of that run into 50 ohm; 13.5 ps, 0 dBm available, read over the last 91 cycles of the run, which end 1 us after the start.

The shares add to the core as it was drawn at that commit: it had no DRAIN-to-VCASO capacitor of its own.

| Share | String above VCASD | P1dB at ss_hot | PAE at ss_hot | Gain at ss_hot | lv pair, 3:1 | hv gate, 3:1 | hv drain-source, 3:1 | Drain peak, 3:1 | lv pair, 50 ohm | hv gate, 50 ohm | Output into 50 ohm, ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| none | 10.1 um | 11.57 dBm | 27.8% | 21.81 dB | 1.633 V | 4.615 V | 5.290 V | 6.055 V | 1.375 V | 2.551 V | 17.19 dBm |
| 0.4 pF | 8.6 um | 10.82 dBm | 27.6% | 21.58 dB | 1.356 V | 3.685 V | 4.367 V | 5.258 V | 1.377 V | 2.426 V | 17.01 dBm |
| 0.8 pF | 6.8 um | 9.82 dBm | 26.9% | 21.25 dB | 1.264 V | 3.112 V | 3.812 V | 4.733 V | 1.368 V | 2.311 V | 16.66 dBm |
| 1.3 pF | 5.5 um | 8.80 dBm | 26.0% | 20.81 dB | 1.269 V | 2.736 V | 3.454 V | 4.397 V | 1.358 V | 2.166 V | 16.05 dBm |
| 2.0 pF | 4.9 um | 7.70 dBm | 23.9% | 20.10 dB | 1.316 V | 2.373 V | 3.110 V | 4.098 V | 1.360 V | 1.952 V | 15.08 dBm |
| 0.4 pF at today's VCASO | 10.1 um | 10.95 dBm | 27.6% | 21.57 dB | 1.417 V | 3.715 V | 4.404 V | 5.327 V | 1.418 V | 2.394 V | 17.08 dBm |
| none, VCASO as for 0.4 pF | 8.6 um | 11.43 dBm | 27.8% | 21.82 dB | 1.569 V | 4.576 V | 5.244 V | 5.980 V | 1.334 V | 2.586 V | 17.14 dBm |
| 0.2 pF at today's VCASO | 10.1 um | 11.26 dBm | 27.8% | 21.70 dB | 1.503 V | 4.092 V | 4.771 V | 5.635 V | 1.395 V | 2.467 V | 17.14 dBm |
| 0.3 pF at today's VCASO | 10.1 um | 11.10 dBm | 27.7% | 21.64 dB | 1.453 V | 3.884 V | 4.568 V | 5.464 V | 1.407 V | 2.428 V | 17.11 dBm |

The window 10 cycles earlier reads every stress within 0.003 V of the measured one.
