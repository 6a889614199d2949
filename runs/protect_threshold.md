# Protection threshold

Written by `bench/protect_threshold_record.py` (`make protect_threshold`). The runs were made at commit 60989a2 by `signoff sim bench/protect_threshold.toml protect_threshold --samples 10`, which simulates `pa_bias` and `pa_protect` as schematics with fixed-seed mismatch samples at every corner. The loop is open: the drain swing about VDDPA ramps from 2.0 to 2.75 V over 1.5 us with MID at 0.66 V, then MID's swing ramps from 0.4 to 1.0 V about 0.66 V with the drain quiet, both at 915 MHz and 27 ps, and each trip is where the control first passes 0.1 V. The drain trip is a swing, the MID trip a peak.

The bounds are the project's, for this record, not rows of CI: the drain trip lies above the 2.14 V drain swing into 50 ohm at ff_cold and 0 dBm and below the 2.55 V at which the hv gate reaches 3.3 V there; the MID trip lies above MID's 1.23 V peak into 50 ohm there and at or below 1.45 V.

| Corner | Drain trip, least (V) | Drain trip, greatest (V) | MID trip, least (V) | MID trip, greatest (V) | Samples measured |
|---|---|---|---|---|---|
| tt | 2.569 | 2.623 | 1.285 | 1.348 | 10 of 10 |
| ss_hot | 2.724 | 2.750 | 1.271 | 1.288 | 5 of 10 |
| ss_cold | none | none | none | none | 0 of 10 |
| ff_cold | 2.373 | 2.458 | 1.331 | 1.425 | 10 of 10 |

Over every corner and sample the drain trip spans 2.373 to 2.750 V and the MID trip 1.271 to 1.425 V.

Runs that gave no figure: ss_hot sample 1, ss_hot sample 6, ss_hot sample 7, ss_hot sample 8, ss_hot sample 10, ss_cold sample 1, ss_cold sample 2, ss_cold sample 3, ss_cold sample 4, ss_cold sample 5, ss_cold sample 6, ss_cold sample 7, ss_cold sample 8, ss_cold sample 9, ss_cold sample 10.

Of these, 15 did not trip within the drain ramp (ngspice's measure of the drain trip found the control under 0.1 V up to the ramp's end at 2.75 V), so their drain trip lies above it; the deck then stops before the MID ramp.
