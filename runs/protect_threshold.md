# Protection threshold

Written by `python3 bench/protect_threshold_record.py --jobs 8`. The runs were made at commit 5cc7b83 by `signoff sim bench/protect_threshold.toml protect_threshold --samples 10`, which simulates `pa_bias` and `pa_protect` as schematics with fixed-seed mismatch samples at every corner. The loop is open: MID's swing ramps from 0.4 to 1.0 V about 0.66 V over 1.0 us with the drain quiet, then the drain swing about VDDPA ramps from 2.0 to 3.0 V over 1.0 us with MID at 0.66 V, both at 915 MHz and 108 ps, and each trip is where the control first passes 0.1 V. The drain trip is a swing, the MID trip a peak.

The bounds are those of the rows protect_drain_trip and protect_mid_trip, which CI holds at ff_cold: the drain trip lies above the 2.13 V drain swing into 50 ohm at ff_cold and 0 dBm and below the 2.55 V at which the hv gate reaches 3.3 V there; the MID trip lies above 1.21 V, the sine whose MID hold node matches that of MID into 50 ohm there, and at or below 1.41 V, where the settled lv pair at 270 deg would reach 1.5 V.

| Corner | Drain trip, least (V) | Drain trip, greatest (V) | MID trip, least (V) | MID trip, greatest (V) | Drain trips measured | MID trips measured |
|---|---|---|---|---|---|---|
| tt | 2.580 | 2.672 | 1.319 | 1.348 | 10 of 10 | 10 of 10 |
| ss_hot | 2.770 | 2.855 | 1.309 | 1.335 | 10 of 10 | 10 of 10 |
| ss_cold | 2.999 | 2.999 | 1.407 | 1.426 | 1 of 10 | 10 of 10 |
| ff_cold | 2.377 | 2.491 | 1.330 | 1.365 | 10 of 10 | 10 of 10 |
| ff_hot_high | 2.231 | 2.351 | 1.259 | 1.295 | 10 of 10 | 10 of 10 |

Over every corner and sample the drain trip spans 2.231 to 2.999 V and the MID trip spans 1.259 to 1.426 V.

Runs that lack a figure: ss_cold sample 1, ss_cold sample 2, ss_cold sample 3, ss_cold sample 4, ss_cold sample 5, ss_cold sample 6, ss_cold sample 8, ss_cold sample 9, ss_cold sample 10.

Of these, 9 did not trip within the drain ramp (ngspice's measure of the drain trip found the control under 0.1 V up to the ramp's end at 3.0 V), so their drain trip lies above it; the deck runs the MID ramp first, so their MID trip is in the table.
