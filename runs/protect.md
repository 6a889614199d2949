# Load protection loop

Written by `python3 bench/protect_record.py --jobs 3 --phase 0 --phase 135 --phase 270 --phase 315`; the runs were made at commit d0d2067. Each corner's deck comes from `signoff sim signoff/ikastack.toml protect --corner CORNER`, which simulates the extracted pa_core with the other blocks as schematics and runs the deck's own case (the source step at 135 deg and 54p); every other case is a copy of that deck with `case`, `phase_deg` and `time_step` (54p) set, run by ngspice as signoff runs it. The source step runs into 3:1 at 0, 135, 270, 315 deg, the other cases at 0 deg, and the source is 0 dBm available (full output) unless a case says otherwise. Windows are 10 cycles long; figures come from `bench/protect_measure.py`.

- Source step: the 3:1 load from the start; -1 dBm from 1.0 us, 0 dBm again from 1.25 us. Settled stresses in the window that ends at 1.0 us, early ones 0.5 us before. The overshoot is the largest envelope after the 1 dB rise at 1.25 us over its mean of the last 0.1 us; the settling time is until the envelope stays within 2% of that mean; the ripple is its spread over the last 0.1 us.
- Load step: 50 ohm, the 3:1 load from 0.6 to 1.8 us, then 50 ohm to 3.0 us. Acting is the time from the change until every stress stays under its settled limit (lv 1.5 V, hv gate 3.3 V, hv drain-source 4.2 V); the release error is the output power at the end against that before the load step.
- Enable: EN rises at 0.3 us into the 3:1 load with the RF on.

## Source step

| Corner | Phase (deg) | lv (V) | hv gate (V) | hv drain-source (V) | Early lv, hv gate, hv ds (V) | Pout (dBm) | Overshoot (%) | Settling (us) | Ripple (%) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 0 | 1.298 | 2.642 | 3.182 | 1.346, 2.804, 3.316 | 12.87 | 0.8 | 0.00 | 1.43 | 1.888, 3.259, 3.710 |
| ff_cold | 135 | 1.328 | 3.114 | 3.889 | 1.339, 3.046, 3.823 | 14.99 | 1.9 | 0.00 | 0.24 | 1.667, 3.880, 4.558 |
| ff_cold | 270 | 1.376 | 2.378 | 3.177 | 1.412, 2.498, 3.307 | 13.22 | 1.5 | 0.00 | 0.62 | 1.659, 2.773, 3.619 |
| ff_cold | 315 | 1.373 | 2.435 | 3.124 | 1.415, 2.528, 3.256 | 12.24 | 0.9 | 0.00 | 0.35 | 1.812, 2.830, 3.483 |
| ss_hot | 0 | 1.290 | 2.031 | 2.616 | 1.289, 2.022, 2.615 | 11.18 | 0.5 | 0.00 | 0.64 | 1.292, 2.047, 2.630 |
| ss_hot | 135 | 1.199 | 2.147 | 2.961 | 1.198, 2.145, 2.959 | 11.15 | 0.1 | 0.00 | 0.23 | 1.199, 2.172, 2.986 |
| ss_hot | 270 | 1.273 | 1.695 | 2.602 | 1.274, 1.693, 2.595 | 11.29 | 0.5 | 0.00 | 0.56 | 1.277, 1.699, 2.615 |
| ss_hot | 315 | 1.323 | 1.902 | 2.713 | 1.323, 1.901, 2.714 | 11.50 | 0.2 | 0.00 | 0.33 | 1.326, 1.911, 2.728 |
| tt | 0 | 1.353 | 2.575 | 3.096 | 1.340, 2.583, 3.101 | 12.44 | 0.0 | 0.00 | 0.01 | 1.512, 2.603, 3.131 |
| tt | 135 | 1.230 | 3.169 | 3.911 | 1.236, 3.142, 3.877 | 14.23 | 0.2 | 0.00 | 0.31 | 1.343, 3.182, 3.924 |
| tt | 270 | 1.378 | 2.305 | 3.165 | 1.374, 2.303, 3.165 | 13.87 | 0.7 | 0.00 | 1.22 | 1.379, 2.309, 3.175 |
| tt | 315 | 1.375 | 2.342 | 3.073 | 1.373, 2.342, 3.086 | 13.14 | 0.8 | 0.00 | 1.37 | 1.463, 2.354, 3.126 |

## Load step

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout 50 ohm before (dBm) | Pout protected (dBm) | Pout released (dBm) | Release error (dB) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|---|---|---|
| ff_cold | 0.18 | 1.290, 2.619, 3.151 | 17.08 | 12.78 | 17.09 | 0.010 | 1.888, 3.906, 4.103 |
| ss_hot | 0.00 | 1.289, 2.023, 2.615 | 13.48 | 11.17 | 13.48 | 0.001 | 1.304, 2.667, 3.168 |
| tt | 0.00 | 1.355, 2.569, 3.089 | 15.64 | 12.42 | 15.64 | 0.000 | 1.449, 3.170, 3.584 |

## Enable into the 3:1 load

| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout protected (dBm) | Largest lv, hv gate, hv ds at any instant (V) |
|---|---|---|---|---|
| ff_cold | 0.52 | 1.324, 2.726, 3.257 | 12.81 | 1.633, 3.266, 3.705 |
| ss_hot | 0.00 | 1.290, 2.020, 2.614 | 11.18 | 1.291, 2.034, 2.629 |
| tt | 0.00 | 1.335, 2.580, 3.100 | 12.51 | 1.354, 2.587, 3.108 |

An acting time of -1.00 means that some stress was still over its settled limit in the last window.

Cases run: 18 of 18 measured, ngspice CPU 108 min in all.
