# Load protection loop

Written by `python3 bench/protect_record.py --corner ff_cold --phase 135 --time-step 6.75p --reuse --folder build/protect_share_half --record runs/time_step_protect_coupling_ff_cold.md`; the runs were made at commit 815b9a0 with uncommitted changes to README.md alone. Each corner's deck comes from `signoff sim signoff/ikastack.toml protect --corner CORNER`, which simulates the extracted pa_core with the other blocks as schematics and runs the deck's own case (the source step at 135 deg and 54p); every other case is a copy of that deck with `case`, `phase_deg` and `time_step` (6.75p) set, run by ngspice as signoff runs it. The source step runs into 3:1 at 135 deg, the other cases at 135 deg, and the source is 0 dBm available (full output) unless a case says otherwise. Windows are 10 cycles long; figures come from `bench/protect_measure.py`.

- Source step: the 3:1 load from the start; -1 dBm from 1.0 us, 0 dBm again from 1.25 us. Settled stresses in the window that ends at 1.0 us, early ones 0.5 us before. The overshoot is the largest envelope after the 1 dB rise at 1.25 us over its mean of the last 0.1 us; the settling time is until the envelope stays within 2% of that mean; the ripple is its spread over the last 0.1 us.
- Load step: 50 ohm, the 3:1 load from 0.6 to 1.8 us, then 50 ohm to 3.0 us. Acting is the time from the change until every stress stays under its settled limit (lv 1.5 V, hv gate 3.3 V, hv drain-source 4.2 V); the release error is the output power at the end against that before the load step.
- Enable: EN rises at 0.3 us into the 3:1 load with the RF on.

## Source step

| Corner | Phase (deg) | lv (V) | hv gate (V) | hv drain-source (V) | Early lv, hv gate, hv ds (V) | Pout (dBm) | Overshoot (%) | Settling (us) | Ripple (%) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 135 | 1.305 | 3.103 | 3.875 | 1.314, 3.157, 3.927 | 15.16 | 1.7 | 0.00 | 0.20 | 1.645, 3.864, 4.561 |

## Load step

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout 50 ohm before (dBm) | Pout protected (dBm) | Pout released (dBm) | Release error (dB) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|
| ff_cold | 0.22 | 1.305, 3.102, 3.874 | 17.13 | 15.15 | 17.13 | -0.000 | 1.658, 4.437, 5.079 |

## Enable into the 3:1 load

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout protected (dBm) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|
| ff_cold | 0.56 | 1.307, 3.117, 3.889 | 15.17 | 1.383, 3.920, 4.609 |

An acting time of -1.00 means that some stress was still over its settled limit in the last window.

Cases run: 3 of 3 measured, ngspice CPU 91 min in all.
