# Load protection loop

Written by `python3 bench/protect_record.py --corner ff_cold --time-step 27p --reuse --record runs/time_step_protect_ff_cold.md`; the runs were made at commit 47beea8. Each corner's deck comes from `signoff sim bench/protect.toml protect --corner CORNER`, which simulates the extracted pa_core with the other blocks as schematics and runs the deck's own case (the source step at 135 deg and 54p); every other case is a copy of that deck with `case`, `phase_deg` (135) and `time_step` (27p) set, run by ngspice as signoff runs it. The load is 3:1 at 135 deg and the source 0 dBm available (full output) unless a case says otherwise. Windows are 10 cycles long; figures come from `bench/protect_measure.py`.

- Source step: the 3:1 load from the start; -1 dBm from 1.2 us, 0 dBm again from 1.8 us. Settled stresses in the window that ends at 1.2 us, early ones 0.5 us before. The overshoot is the largest envelope after the 1 dB rise at 1.8 us over its mean of the last 0.1 us; the settling time is until the envelope stays within 2% of that mean; the ripple is its spread over the last 0.1 us.
- Load step: 50 ohm, the 3:1 load from 0.6 to 1.8 us, then 50 ohm to 3.0 us. Acting is the time from the change until every stress stays under its settled limit (lv 1.5 V, hv gate 3.3 V, hv drain-source 4.2 V); the release error is the output power at the end against that before the load step.
- Enable: EN rises at 0.3 us into the 3:1 load with the RF on.

## Source step

| Corner | lv (V) | hv gate (V) | hv drain-source (V) | Early lv, hv gate, hv ds (V) | Pout (dBm) | Overshoot (%) | Settling (us) | Ripple (%) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 1.359 | 3.124 | 3.912 | 1.364, 3.158, 3.944 | 15.03 | 3.1 | 0.05 | 0.15 | 1.733, 4.285, 4.966 |

## Load step

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout 50 ohm before (dBm) | Pout protected (dBm) | Pout released (dBm) | Release error (dB) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|
| ff_cold | 0.34 | 1.360, 3.125, 3.914 | 17.20 | 15.02 | 17.18 | -0.025 | 1.672, 4.654, 5.295 |

## Enable into the 3:1 load

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout protected (dBm) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|
| ff_cold | 0.65 | 1.364, 3.149, 3.936 | 15.05 | 1.515, 4.299, 4.982 |

An acting time of -1.00 means that some stress was still over its settled limit in the last window.

Cases run: 3 of 3 measured, ngspice CPU 24 min in all.
