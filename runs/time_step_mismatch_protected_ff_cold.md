# Load mismatch

Written by `bench/mismatch_record.py`. The runs were made at commit 47beea8, and `python3 bench/mismatch_record.py --reuse --folder build/mismatch_half --corner ff_cold --phase 90 --phase 135 --time-step 6.75p --record runs/time_step_mismatch_protected_ff_cold.md` measured them again at commit 70558f3 with uncommitted changes. Each corner's deck comes from `signoff sim bench/mismatch.toml mismatch --corner CORNER`, which simulates the extracted pa_core with the driver, the bias and the protection as schematics and runs the deck's own load (3:1 at 90 deg); every other load is a copy of that deck with `phase_deg` and `reflection` changed, run by ngspice in the same way. The design has the load protection `pa_protect`.

Every case is a copy with `time_step` set to 6.75p, against the deck's own 13.5p of the main record.

The source steps through -6, -3 and 0 dBm available (0 dBm is full output), 0.2 us a step at 13.5p. Each level is measured over its last 10 cycles, and 0 dBm, which lasts 0.1 us longer, over its last 91 cycles. The load is a resistor in series with an inductor or a capacitor that gives Z = 50(1 + Gamma)/(1 - Gamma) at 915 MHz. Pout is 0.5 Re(V conj(I)) of the load's own voltage and current at 915 MHz. lv is the largest terminal-pair voltage of a signal-path sg13_lv device, hv gate the largest sg13_hv gate-to-terminal voltage, hv drain-source the largest sg13_hv drain-source voltage, hv drain, rf's the figure hv_drain_vmax_v as the `rf` bench computes it (drain-source or the output device's drain to VSSPA, its body), and the drain peak that of the VDDPA pad, each over the measured window. The largest spur is the largest line of the load voltage's spectrum over the 0 dBm window that is neither DC nor a harmonic of 915 MHz (Blackman-Harris, 10 MHz bins, up to 10 GHz; a line within 50 MHz of a harmonic is hidden). Where a harmonic above half the rate of the time step folds onto that line, the table names it and gives the largest line that no harmonic folds onto beside it.

| Limit | lv | hv gate | hv drain-source |
|---|---|---|---|
| Settled | 1.5 V | 3.3 V | 4.2 V |
| Instantaneous | 2.0 V | 3.3 V | 5.3 V |

## Worst 3:1 phase at full output

| Corner | lv (V) | hv gate (V) | hv drain-source (V) | Largest line that is no fold (dBc) | Cases measured |
|---|---|---|---|---|---|
| ff_cold | 1.390 (3:1 at 135 deg, 6.75p) | 3.310 (3:1 at 135 deg, 6.75p) | 4.094 (3:1 at 135 deg, 6.75p) | -96.2 (3:1 at 90 deg, 6.75p) | 2 of 2 |
| ff_hot_high | none measured | none measured | none measured | none measured | 0 of 0 |
| tt | none measured | none measured | none measured | none measured | 0 of 0 |

## Full output, 0 dBm available

| Corner | Load | Z (ohm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) | Largest spur | Over a settled limit | Over an instantaneous limit | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 3:1 at 90 deg, 6.75p | 30.0 + j40.0 | 14.44 | 1.250 | 3.257 | 4.027 | 5.100 | 4.919 | -86.3 dBc at 2832 MHz (harmonic 165 folded by the 6.75 ps step); -96.2 dBc at 2888 MHz | none | none | 466 |
| ff_cold | 3:1 at 135 deg, 6.75p | 19.2 + j18.1 | 15.32 | 1.390 | 3.310 | 4.094 | 5.137 | 4.834 | -91.8 dBc at 840 MHz (harmonic 161 folded by the 6.75 ps step); -105.9 dBc at 1050 MHz | hv gate | hv gate | 475 |

## Lower levels

| Corner | Load | Level (dBm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 3:1 at 90 deg, 6.75p | -6 | 14.74 | 1.296 | 3.442 | 4.201 | 5.294 | 5.093 |
| ff_cold | 3:1 at 90 deg, 6.75p | -3 | 14.52 | 1.254 | 3.270 | 4.038 | 5.115 | 4.932 |
| ff_cold | 3:1 at 135 deg, 6.75p | -6 | 14.86 | 1.343 | 3.078 | 3.867 | 4.883 | 4.606 |
| ff_cold | 3:1 at 135 deg, 6.75p | -3 | 15.61 | 1.404 | 3.419 | 4.196 | 5.252 | 4.939 |

## Settling

Each figure of the measured window minus the same figure of the 10 cycles before it. At 0 dBm the measured window holds 91 cycles against the early window's 10, so a peak that varies from cycle to cycle also reads higher there.

| Corner | Load | Level (dBm) | Pout (dB) | lv (V) | hv gate (V) | hv drain-source (V) |
|---|---|---|---|---|---|---|
| ff_cold | 3:1 at 90 deg, 6.75p | -6 | -0.027 | -0.006 | -0.025 | -0.024 |
| ff_cold | 3:1 at 90 deg, 6.75p | -3 | -0.018 | -0.004 | -0.013 | -0.012 |
| ff_cold | 3:1 at 90 deg, 6.75p | 0 | -0.066 | -0.003 | -0.010 | -0.010 |
| ff_cold | 3:1 at 135 deg, 6.75p | -6 | +0.014 | +0.001 | +0.003 | +0.004 |
| ff_cold | 3:1 at 135 deg, 6.75p | -3 | -0.032 | -0.003 | -0.017 | -0.017 |
| ff_cold | 3:1 at 135 deg, 6.75p | 0 | -0.091 | -0.002 | -0.010 | -0.009 |

Cases run: 2 of 2 measured, ngspice CPU 16 min in all.
