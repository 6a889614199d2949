# Load mismatch

Written by `bench/mismatch_record.py`. `python3 bench/mismatch_record.py --corner tt --phase 90 --phase 135 --jobs 2 --folder build/mismatch_tt --record runs/mismatch_tt_coupling.md` ran it at commit c9e7a4d. Each corner's deck comes from `signoff sim bench/mismatch.toml mismatch --corner CORNER`, which simulates the extracted pa_core with the driver, the bias and the protection as schematics and runs the deck's own load (3:1 at 90 deg); every other load is a copy of that deck with `phase_deg` and `reflection` changed, run by ngspice in the same way. The design has the load protection `pa_protect`.

The source steps through -6, -3 and 0 dBm available (0 dBm is full output), 0.2 us a step at 13.5p. Each level is measured over its last 10 cycles, and 0 dBm, which lasts 0.4 us longer, over its last 91 cycles, which end 1 us after the start, where the settled limits apply. The load is a resistor in series with an inductor or a capacitor that gives Z = 50(1 + Gamma)/(1 - Gamma) at 915 MHz. Pout is 0.5 Re(V conj(I)) of the load's own voltage and current at 915 MHz. lv is the largest terminal-pair voltage of a signal-path sg13_lv device, hv gate the largest sg13_hv gate-to-terminal voltage, hv drain-source the largest sg13_hv drain-source voltage, hv drain, rf's the figure hv_drain_vmax_v as the `rf` bench computes it (drain-source or the output device's drain to VSSPA, its body), and the drain peak that of the VDDPA pad, each over the measured window. The largest spur is the largest line of the load voltage's spectrum over the 0 dBm window that is neither DC nor a harmonic of 915 MHz (Blackman-Harris, 10 MHz bins, up to 10 GHz; a line within 50 MHz of a harmonic is hidden). Where a harmonic above half the rate of the time step folds onto that line, the table names it and gives the largest line that no harmonic folds onto beside it.

| Limit | lv | hv gate | hv drain-source |
|---|---|---|---|
| Settled | 1.5 V | 3.3 V | 4.2 V |
| Instantaneous | 2.0 V | 3.3 V | 5.3 V |

## Worst 3:1 phase at full output

| Corner | lv (V) | hv gate (V) | hv drain-source (V) | Largest line that is no fold (dBc) | Cases measured |
|---|---|---|---|---|---|
| ff_cold | none measured | none measured | none measured | none measured | 0 of 0 |
| ff_hot_high | none measured | none measured | none measured | none measured | 0 of 0 |
| tt | 1.207 (3:1 at 90 deg) | 3.180 (3:1 at 90 deg) | 3.876 (3:1 at 90 deg) | -65.8 (3:1 at 90 deg) | 2 of 2 |

## Full output, 0 dBm available

| Corner | Load | Z (ohm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) | Largest spur | Over a settled limit | Over an instantaneous limit | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3:1 at 90 deg | 30.0 + j40.0 | 14.07 | 1.207 | 3.180 | 3.876 | 5.020 | 4.800 | -65.8 dBc at 2933 MHz | none | none | 465 |
| tt | 3:1 at 135 deg | 19.2 + j18.1 | 14.52 | 1.206 | 3.074 | 3.822 | 4.895 | 4.608 | -67.3 dBc at 2695 MHz (harmonic 78 folded by the 13.5 ps step); -69.9 dBc at 2847 MHz | none | none | 437 |

## Lower levels

| Corner | Load | Level (dBm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 3:1 at 90 deg | -6 | 13.61 | 1.095 | 2.792 | 3.577 | 4.594 | 4.434 |
| tt | 3:1 at 90 deg | -3 | 13.95 | 1.171 | 3.058 | 3.800 | 4.884 | 4.684 |
| tt | 3:1 at 135 deg | -6 | 13.05 | 1.088 | 2.345 | 3.165 | 4.106 | 3.905 |
| tt | 3:1 at 135 deg | -3 | 14.14 | 1.160 | 2.817 | 3.602 | 4.616 | 4.364 |

## Settling

Each figure of the measured window minus the same figure of the 10 cycles before it. At 0 dBm the measured window holds 91 cycles against the early window's 10, so a peak that varies from cycle to cycle also reads higher there.

| Corner | Load | Level (dBm) | Pout (dB) | lv (V) | hv gate (V) | hv drain-source (V) |
|---|---|---|---|---|---|---|
| tt | 3:1 at 90 deg | -6 | +0.004 | +0.001 | +0.001 | +0.001 |
| tt | 3:1 at 90 deg | -3 | +0.001 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 90 deg | 0 | -0.001 | +0.000 | +0.000 | +0.002 |
| tt | 3:1 at 135 deg | -6 | +0.014 | +0.000 | +0.005 | +0.005 |
| tt | 3:1 at 135 deg | -3 | +0.003 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 135 deg | 0 | +0.001 | +0.000 | +0.000 | +0.000 |

Cases run: 2 of 2 measured, ngspice CPU 15 min in all.
