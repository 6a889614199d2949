# Load mismatch

Written by `bench/mismatch_record.py`. `make mismatch` ran it at commit 4144c5f with uncommitted changes. Each corner's deck comes from `signoff sim bench/mismatch.toml mismatch --corner CORNER`, which simulates the extracted pa_core with the driver and the bias as schematics and runs the deck's own load (3:1 at 90 deg); every other load is a copy of that deck with `phase_deg` and `reflection` changed, run by ngspice in the same way. The design is the one without load protection.

Every case is a copy with `time_step` set to 27p, 13.5p, against the deck's own 27 ps of the main record.

The source steps through -6, -3 and 0 dBm available (0 dBm is full output), 0.2 us a step at 27 ps. Each level is measured over its last 10 cycles, and 0 dBm, which lasts 0.1 us longer, over its last 91 cycles. The load is a resistor in series with an inductor or a capacitor that gives Z = 50(1 + Gamma)/(1 - Gamma) at 915 MHz. Pout is 0.5 Re(V conj(I)) of the load's own voltage and current at 915 MHz. lv is the largest terminal-pair voltage of a signal-path sg13_lv device, hv gate the largest sg13_hv gate-to-terminal voltage, hv drain-source the largest sg13_hv drain-source voltage, hv drain, rf's the figure hv_drain_vmax_v as the `rf` bench computes it (drain-source or the output device's drain to VSSPA, its body), and the drain peak that of the VDDPA pad, each over the measured window. The largest spur is the largest line of the load voltage's spectrum over the 0 dBm window that is neither DC nor a harmonic of 915 MHz (Blackman-Harris, 10 MHz bins, up to 10 GHz; a line within 50 MHz of a harmonic is hidden). Where a harmonic above half the rate of the 27 ps step folds onto that line, the table names it and gives the largest line that no harmonic folds onto beside it.

| Limit | lv | hv gate | hv drain-source |
|---|---|---|---|
| Settled | 1.5 V | 3.3 V | 4.2 V |
| Instantaneous | 2.0 V | 3.3 V | 5.3 V |

## Worst 3:1 phase at full output

| Corner | lv (V) | hv gate (V) | hv drain-source (V) | Largest line that is no fold (dBc) | Cases measured |
|---|---|---|---|---|---|
| ff_cold | 1.728 (3:1 at 135 deg, 13.5p) | 4.773 (3:1 at 135 deg, 13.5p) | 5.452 (3:1 at 135 deg, 13.5p) | -52.1 (3:1 at 135 deg, 27p) | 4 of 4 |
| ff_hot_high | none measured | none measured | none measured | none measured | 0 of 0 |
| tt | none measured | none measured | none measured | none measured | 0 of 0 |

## Full output, 0 dBm available

| Corner | Load | Z (ohm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) | Largest spur | Over a settled limit | Over an instantaneous limit | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 3:1 at 90 deg, 27p | 30.0 + j40.0 | 15.37 | 1.615 | 4.433 | 4.931 | 6.360 | 6.063 | -54.2 dBc at 3176 MHz (harmonic 37 folded by the 27 ps step); -56.4 dBc at 3066 MHz | lv, hv gate, hv drain-source | hv gate | 177 |
| ff_cold | 3:1 at 90 deg, 13.5p | 30.0 + j40.0 | 15.47 | 1.620 | 4.511 | 5.007 | 6.443 | 6.132 | -71.9 dBc at 3224 MHz | lv, hv gate, hv drain-source | hv gate | 284 |
| ff_cold | 3:1 at 135 deg, 27p | 19.2 + j18.1 | 16.94 | 1.715 | 4.653 | 5.329 | 6.560 | 6.119 | -52.1 dBc at 3025 MHz | lv, hv gate, hv drain-source | hv gate, hv drain-source | 161 |
| ff_cold | 3:1 at 135 deg, 13.5p | 19.2 + j18.1 | 16.98 | 1.728 | 4.773 | 5.452 | 6.686 | 6.225 | -63.4 dBc at 3781 MHz | lv, hv gate, hv drain-source | hv gate, hv drain-source | 275 |

## Lower levels

| Corner | Load | Level (dBm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 3:1 at 90 deg, 27p | -6 | 14.96 | 1.415 | 3.773 | 4.507 | 5.645 | 5.389 |
| ff_cold | 3:1 at 90 deg, 27p | -3 | 15.30 | 1.574 | 4.274 | 4.921 | 6.186 | 5.898 |
| ff_cold | 3:1 at 90 deg, 13.5p | -6 | 15.04 | 1.426 | 3.835 | 4.571 | 5.712 | 5.467 |
| ff_cold | 3:1 at 90 deg, 13.5p | -3 | 15.37 | 1.583 | 4.346 | 4.987 | 6.262 | 5.964 |
| ff_cold | 3:1 at 135 deg, 27p | -6 | 14.88 | 1.360 | 3.073 | 3.865 | 4.882 | 4.606 |
| ff_cold | 3:1 at 135 deg, 27p | -3 | 16.47 | 1.565 | 4.050 | 4.791 | 5.919 | 5.539 |
| ff_cold | 3:1 at 135 deg, 13.5p | -6 | 14.87 | 1.361 | 3.087 | 3.881 | 4.895 | 4.616 |
| ff_cold | 3:1 at 135 deg, 13.5p | -3 | 16.48 | 1.570 | 4.126 | 4.869 | 5.996 | 5.601 |

## Settling

Each figure of the measured window minus the same figure of the 10 cycles before it. At 0 dBm the measured window holds 91 cycles against the early window's 10, so a peak that varies from cycle to cycle also reads higher there.

| Corner | Load | Level (dBm) | Pout (dB) | lv (V) | hv gate (V) | hv drain-source (V) |
|---|---|---|---|---|---|---|
| ff_cold | 3:1 at 90 deg, 27p | -6 | +0.001 | +0.002 | +0.004 | +0.004 |
| ff_cold | 3:1 at 90 deg, 27p | -3 | +0.003 | -0.003 | +0.001 | +0.003 |
| ff_cold | 3:1 at 90 deg, 27p | 0 | +0.008 | +0.000 | -0.000 | +0.002 |
| ff_cold | 3:1 at 90 deg, 13.5p | -6 | +0.003 | +0.001 | +0.001 | +0.001 |
| ff_cold | 3:1 at 90 deg, 13.5p | -3 | +0.000 | -0.000 | -0.000 | -0.001 |
| ff_cold | 3:1 at 90 deg, 13.5p | 0 | +0.001 | +0.001 | -0.000 | +0.002 |
| ff_cold | 3:1 at 135 deg, 27p | -6 | +0.010 | +0.001 | +0.003 | +0.003 |
| ff_cold | 3:1 at 135 deg, 27p | -3 | +0.004 | +0.004 | +0.005 | +0.007 |
| ff_cold | 3:1 at 135 deg, 27p | 0 | +0.006 | +0.001 | +0.002 | +0.004 |
| ff_cold | 3:1 at 135 deg, 13.5p | -6 | +0.011 | +0.000 | +0.002 | +0.002 |
| ff_cold | 3:1 at 135 deg, 13.5p | -3 | +0.003 | +0.000 | +0.001 | +0.001 |
| ff_cold | 3:1 at 135 deg, 13.5p | 0 | +0.004 | +0.001 | +0.003 | +0.002 |

Cases run: 4 of 4 measured, ngspice CPU 15 min in all.
