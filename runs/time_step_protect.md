# Load protection loop

Written by `python3 bench/protect_record.py --corner tt --corner ff_cold --phase 135 --time-step 27p --reuse --folder build/protect_half --record runs/time_step_protect.md`; the runs were made at commit 53de59e with uncommitted changes. Each corner's deck comes from `signoff sim signoff/ikastack.toml protect --corner CORNER`, which simulates the extracted pa_core with the other blocks as schematics and runs the deck's own case (the source step at 135 deg and 54p); every other case is a copy of that deck with `case`, `phase_deg` and `time_step` (27p) set, run by ngspice as signoff runs it. The source step runs into 3:1 at 135 deg, the other cases at 135 deg, and the source is 0 dBm available (full output) unless a case says otherwise. Windows are 10 cycles long; figures come from `bench/protect_measure.py`.

- Source step: the 3:1 load from the start; -1 dBm from 1.0 us, 0 dBm again from 1.25 us. Settled stresses in the window that ends at 1.0 us, early ones 0.5 us before. The overshoot is the largest envelope after the 1 dB rise at 1.25 us over its mean of the last 0.1 us; the settling time is until the envelope stays within 2% of that mean; the ripple is its spread over the last 0.1 us.
- Load step: 50 ohm, the 3:1 load from 0.6 to 1.8 us, then 50 ohm to 3.0 us. Acting is the time from the change until every stress stays under its settled limit (lv 1.5 V, hv gate 3.3 V, hv drain-source 4.2 V); the release error is the output power at the end against that before the load step.
- Enable: EN rises at 0.3 us into the 3:1 load with the RF on.

## Source step

| Corner | Phase (deg) | lv (V) | hv gate (V) | hv drain-source (V) | Early lv, hv gate, hv ds (V) | Pout (dBm) | Overshoot (%) | Settling (us) | Ripple (%) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 135 | 1.256 | 3.281 | 4.039 | 1.270, 3.357, 4.106 | 14.27 | 0.4 | 0.00 | 0.19 | 1.375, 3.361, 4.107 |
| ff_cold | 135 | 1.332 | 3.092 | 3.876 | 1.341, 3.147, 3.933 | 14.85 | 2.1 | 0.02 | 0.30 | 1.710, 3.966, 4.662 |

## Load step

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout 50 ohm before (dBm) | Pout protected (dBm) | Pout released (dBm) | Release error (dB) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.77 | 1.254, 3.263, 4.025 | 15.73 | 14.24 | 15.71 | -0.020 | 1.360, 3.597, 4.321 |
| ff_cold | 0.21 | 1.332, 3.084, 3.869 | 17.16 | 14.87 | 17.16 | 0.008 | 1.650, 4.630, 5.282 |

## Enable into the 3:1 load

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout protected (dBm) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|
| tt | -1.00 | 1.269, 3.358, 4.106 | 14.29 | 1.270, 3.361, 4.107 |
| ff_cold | 0.53 | 1.334, 3.116, 3.902 | 14.87 | 1.423, 4.109, 4.799 |

An acting time of -1.00 means that some stress was still over its settled limit in the last window.

Cases run: 6 of 6 measured, ngspice CPU 53 min in all.
