# Load protection loop

Written by `python3 bench/protect_record.py --corner ff_cold --phase 135 --time-step 27p --jobs 3 --folder build/protect_half_pairs --record runs/time_step_protect_pairs.md`; the runs were made at commit ed27129. Each corner's deck comes from `signoff sim signoff/ikastack.toml protect --corner CORNER`, which simulates the extracted pa_core with the other blocks as schematics and runs the deck's own case (the source step at 135 deg and 54p); every other case is a copy of that deck with `case`, `phase_deg` and `time_step` (27p) set, run by ngspice as signoff runs it. The source step runs into 3:1 at 135 deg, the other cases at 135 deg, and the source is 0 dBm available (full output) unless a case says otherwise. Windows are 10 cycles long; figures come from `bench/protect_measure.py`.

- Source step: the 3:1 load from the start; -1 dBm from 1.0 us, 0 dBm again from 1.25 us. Settled stresses in the window that ends at 1.0 us, early ones 0.5 us before. The overshoot is the largest envelope after the 1 dB rise at 1.25 us over its mean of the last 0.1 us; the settling time is until the envelope stays within 2% of that mean; the ripple is its spread over the last 0.1 us.
- Load step: 50 ohm, the 3:1 load from 0.6 to 1.8 us, then 50 ohm to 3.0 us. Acting is the time from the change until every stress stays under its settled limit (lv 1.5 V, hv gate 3.3 V, hv drain-source 4.2 V); the release error is the output power at the end against that before the load step.
- Enable: EN rises at 0.3 us into the 3:1 load with the RF on.

## Source step

| Corner | Phase (deg) | lv (V) | hv gate (V) | hv drain-source (V) | Early lv, hv gate, hv ds (V) | Pout (dBm) | Overshoot (%) | Settling (us) | Ripple (%) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 135 | 1.390 | 3.023 | 3.798 | 1.390, 3.068, 3.842 | 15.21 | 2.0 | 0.00 | 0.21 | 1.648, 3.743, 4.435 |

## Load step

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout 50 ohm before (dBm) | Pout protected (dBm) | Pout released (dBm) | Release error (dB) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|
| ff_cold | 0.12 | 1.390, 3.022, 3.797 | 17.14 | 15.21 | 17.14 | 0.000 | 1.683, 4.366, 4.986 |

## Enable into the 3:1 load

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout protected (dBm) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|
| ff_cold | 0.47 | 1.390, 3.034, 3.809 | 15.22 | 1.391, 3.809, 4.496 |

An acting time of -1.00 means that some stress was still over its settled limit in the last window.

Cases run: 3 of 3 measured, ngspice CPU 21 min in all.
