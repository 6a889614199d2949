# Load protection loop

Written by `python3 bench/protect_record.py --jobs 3 --reuse-base`, which took the signoff runs of an earlier call at the same commit; the runs were made at commit 60989a2 with uncommitted changes. Each corner's deck comes from `signoff sim bench/protect.toml protect --corner CORNER`, which simulates the extracted pa_core with the other blocks as schematics and runs the deck's own case (the source step at 135 deg and 54p); every other case is a copy of that deck with `case`, `phase_deg` (135) and `time_step` (54p) set, run by ngspice as signoff runs it. The load is 3:1 at 135 deg and the source 0 dBm available (full output) unless a case says otherwise. Windows are 10 cycles long; figures come from `bench/protect_measure.py`.

- Source step: the 3:1 load from the start; -1 dBm from 1.2 us, 0 dBm again from 1.8 us. Settled stresses in the window that ends at 1.2 us, early ones 0.5 us before. The overshoot is the largest envelope after the 1 dB rise at 1.8 us over its mean of the last 0.1 us; the settling time is until the envelope stays within 2% of that mean; the ripple is its spread over the last 0.1 us.
- Load step: 50 ohm, the 3:1 load from 0.6 to 1.8 us, then 50 ohm to 3.0 us. Acting is the time from the change until every stress stays under its settled limit (lv 1.5 V, hv gate 3.3 V, hv drain-source 4.2 V); the release error is the output power at the end against that before the load step.
- Enable: EN rises at 0.3 us into the 3:1 load with the RF on.

## Source step

| Corner | lv (V) | hv gate (V) | hv drain-source (V) | Early lv, hv gate, hv ds (V) | Pout (dBm) | Overshoot (%) | Settling (us) | Ripple (%) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 1.353 | 3.109 | 3.887 | 1.361, 3.145, 3.924 | 15.13 | 3.1 | 0.06 | 0.23 | 1.689, 4.100, 4.766 |
| ss_hot | 1.114 | 2.167 | 2.980 | 1.115, 2.170, 2.983 | 11.27 | 0.2 | 0.00 | 0.33 | 1.118, 2.190, 3.005 |

## Load step

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout 50 ohm before (dBm) | Pout protected (dBm) | Pout released (dBm) | Release error (dB) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|
| ff_cold | 0.27 | 1.353, 3.058, 3.837 | 17.11 | 15.08 | 17.12 | 0.008 | 1.653, 4.607, 5.222 |
| ss_hot | 0.00 | 1.114, 2.171, 2.984 | 13.53 | 11.26 | 13.53 | -0.008 | 1.116, 2.484, 3.301 |

## Enable into the 3:1 load

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout protected (dBm) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|
| ff_cold | 0.64 | 1.348, 3.084, 3.863 | 15.14 | 1.519, 4.078, 4.759 |
| ss_hot | 0.00 | 1.114, 2.165, 2.979 | 11.27 | 1.115, 2.188, 3.003 |

An acting time of -1.00 means that some stress was still over its settled limit in the last window.

Cases run: 6 of 6 measured, ngspice CPU 42 min in all.
