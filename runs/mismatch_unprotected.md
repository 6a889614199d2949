# Load mismatch

Written by `bench/mismatch_record.py`. The runs were made by `make mismatch` at commit 2c093eb, and `python3 bench/mismatch_record.py --reuse` measured them again at commit 676706d. Each corner's deck comes from `signoff sim bench/mismatch.toml mismatch --corner CORNER`, which simulates the extracted pa_core with the driver and the bias as schematics and runs the deck's own load (3:1 at 90 deg); every other load is a copy of that deck with `phase_deg` and `reflection` changed, run by ngspice in the same way. The design is the one without load protection.

The source steps through -6, -3 and 0 dBm available (0 dBm is full output), 0.2 us a step at 27 ps. Each level is measured over its last 10 cycles, and 0 dBm, which lasts 0.1 us longer, over its last 91 cycles. The load is a resistor in series with an inductor or a capacitor that gives Z = 50(1 + Gamma)/(1 - Gamma) at 915 MHz. Pout is 0.5 Re(V conj(I)) of the load's own voltage and current at 915 MHz. lv is the largest terminal-pair voltage of a signal-path sg13_lv device, hv gate the largest sg13_hv gate-to-terminal voltage, hv drain-source the largest sg13_hv drain-source voltage, hv drain, rf's the figure hv_drain_vmax_v as the `rf` bench computes it (drain-source or the output device's drain to VSSPA, its body), and the drain peak that of the VDDPA pad, each over the measured window. The largest spur is the largest line of the load voltage's spectrum over the 0 dBm window that is neither DC nor a harmonic of 915 MHz (Blackman-Harris, 10 MHz bins, up to 10 GHz; a line within 50 MHz of a harmonic is hidden). Where a harmonic above half the rate of the 27 ps step folds onto that line, the table names it and gives the largest line that no harmonic folds onto beside it.

| Limit | lv | hv gate | hv drain-source |
|---|---|---|---|
| Settled | 1.5 V | 3.3 V | 4.2 V |
| Instantaneous | 2.0 V | 3.3 V | 5.3 V |

## Worst 3:1 phase at full output

| Corner | lv (V) | hv gate (V) | hv drain-source (V) | Largest line that is no fold (dBc) | Cases measured |
|---|---|---|---|---|---|
| ff_cold | 1.715 (3:1 at 135 deg) | 4.653 (3:1 at 135 deg) | 5.329 (3:1 at 135 deg) | -52.1 (3:1 at 135 deg) | 8 of 8 |
| ff_hot_high | 1.621 (3:1 at 315 deg) | 3.994 (3:1 at 90 deg) | 4.609 (3:1 at 90 deg) | -52.4 (3:1 at 45 deg) | 8 of 8 |
| tt | 1.342 (3:1 at 270 deg) | 3.589 (3:1 at 90 deg) | 4.253 (3:1 at 90 deg) | -52.5 (3:1 at 90 deg) | 8 of 8 |

## Full output, 0 dBm available

| Corner | Load | Z (ohm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) | Largest spur | Over a settled limit | Over an instantaneous limit | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 50 ohm | 50.0 + j0.0 | 17.21 | 1.400 | 2.547 | 3.125 | 4.377 | 4.343 | -59.5 dBc at 5312 MHz | none | none | 312 |
| ff_cold | 3:1 at 0 deg | 150.0 + j0.0 | 13.62 | 1.649 | 3.063 | 3.479 | 4.940 | 4.849 | -55.9 dBc at 2263 MHz (harmonic 38 folded by the 27 ps step); -66.5 dBc at 2694 MHz | lv | none | 338 |
| ff_cold | 3:1 at 45 deg | 69.1 + j65.1 | 14.01 | 1.646 | 3.780 | 4.143 | 5.690 | 5.483 | -56.3 dBc at 2694 MHz | lv, hv gate | hv gate | 351 |
| ff_cold | 3:1 at 90 deg | 30.0 + j40.0 | 15.37 | 1.615 | 4.433 | 4.931 | 6.360 | 6.063 | -54.2 dBc at 3176 MHz (harmonic 37 folded by the 27 ps step); -56.4 dBc at 3066 MHz | lv, hv gate, hv drain-source | hv gate | 337 |
| ff_cold | 3:1 at 135 deg | 19.2 + j18.1 | 16.94 | 1.715 | 4.653 | 5.329 | 6.560 | 6.119 | -52.1 dBc at 3025 MHz | lv, hv gate, hv drain-source | hv gate, hv drain-source | 333 |
| ff_cold | 3:1 at 180 deg | 16.7 + j0.0 | 16.44 | 1.405 | 2.182 | 3.010 | 3.964 | 3.755 | -53.8 dBc at 4088 MHz (harmonic 36 folded by the 27 ps step); -67.4 dBc at 4511 MHz | none | none | 363 |
| ff_cold | 3:1 at 225 deg | 19.2 - j18.1 | 16.33 | 1.468 | 2.174 | 3.051 | 3.976 | 3.977 | -64.6 dBc at 737 MHz | none | none | 371 |
| ff_cold | 3:1 at 270 deg | 30.0 - j40.0 | 15.55 | 1.577 | 2.664 | 3.563 | 4.509 | 4.527 | -70.8 dBc at 437 MHz (harmonic 40 folded by the 27 ps step); -89.8 dBc at 830 MHz | lv | none | 354 |
| ff_cold | 3:1 at 315 deg | 69.1 - j65.1 | 14.26 | 1.668 | 2.675 | 3.540 | 4.532 | 4.508 | -59.8 dBc at 4702 MHz | lv | none | 358 |
| ff_hot_high | 3:1 at 0 deg | 150.0 + j0.0 | 13.31 | 1.598 | 2.812 | 3.242 | 4.658 | 4.585 | -57.2 dBc at 3177 MHz (harmonic 37 folded by the 27 ps step); -69.3 dBc at 2694 MHz | lv | none | 347 |
| ff_hot_high | 3:1 at 45 deg | 69.1 + j65.1 | 13.69 | 1.513 | 3.479 | 3.914 | 5.357 | 5.177 | -52.4 dBc at 2873 MHz | lv, hv gate | hv gate | 315 |
| ff_hot_high | 3:1 at 90 deg | 30.0 + j40.0 | 14.83 | 1.477 | 3.994 | 4.609 | 5.879 | 5.619 | -52.8 dBc at 3178 MHz (harmonic 37 folded by the 27 ps step); -60.8 dBc at 2694 MHz | hv gate, hv drain-source | hv gate | 316 |
| ff_hot_high | 3:1 at 135 deg | 19.2 + j18.1 | 14.91 | 1.487 | 3.649 | 4.353 | 5.488 | 5.151 | -55.6 dBc at 3176 MHz (harmonic 37 folded by the 27 ps step); -55.6 dBc at 3043 MHz | hv gate, hv drain-source | hv gate | 283 |
| ff_hot_high | 3:1 at 180 deg | 16.7 + j0.0 | 14.26 | 1.358 | 1.681 | 2.441 | 3.450 | 3.339 | -54.3 dBc at 3177 MHz (harmonic 37 folded by the 27 ps step); -68.2 dBc at 3610 MHz | none | none | 290 |
| ff_hot_high | 3:1 at 225 deg | 19.2 - j18.1 | 14.43 | 1.446 | 1.839 | 2.672 | 3.612 | 3.610 | -59.6 dBc at 3178 MHz (harmonic 37 folded by the 27 ps step); -74.8 dBc at 2694 MHz | none | none | 319 |
| ff_hot_high | 3:1 at 270 deg | 30.0 - j40.0 | 14.57 | 1.542 | 2.491 | 3.347 | 4.308 | 4.316 | -87.2 dBc at 478 MHz (harmonic 41 folded by the 27 ps step); -92.4 dBc at 981 MHz | lv | none | 348 |
| ff_hot_high | 3:1 at 315 deg | 69.1 - j65.1 | 13.85 | 1.621 | 2.525 | 3.375 | 4.356 | 4.355 | -70.8 dBc at 437 MHz (harmonic 40 folded by the 27 ps step); -92.6 dBc at 981 MHz | lv | none | 289 |
| tt | 3:1 at 0 deg | 150.0 + j0.0 | 12.58 | 1.324 | 2.515 | 3.038 | 4.289 | 4.216 | -68.1 dBc at 2459 MHz | none | none | 354 |
| tt | 3:1 at 45 deg | 69.1 + j65.1 | 12.94 | 1.289 | 3.114 | 3.625 | 4.913 | 4.747 | -61.3 dBc at 2616 MHz | none | none | 321 |
| tt | 3:1 at 90 deg | 30.0 + j40.0 | 14.12 | 1.309 | 3.589 | 4.253 | 5.399 | 5.161 | -52.5 dBc at 3543 MHz | hv gate, hv drain-source | hv gate | 333 |
| tt | 3:1 at 135 deg | 19.2 + j18.1 | 14.55 | 1.331 | 3.467 | 4.216 | 5.251 | 4.927 | -55.9 dBc at 2923 MHz | hv gate, hv drain-source | hv gate | 306 |
| tt | 3:1 at 180 deg | 16.7 + j0.0 | 13.87 | 1.171 | 1.569 | 2.444 | 3.261 | 3.119 | -58.9 dBc at 2991 MHz | none | none | 305 |
| tt | 3:1 at 225 deg | 19.2 - j18.1 | 14.00 | 1.213 | 1.616 | 2.538 | 3.333 | 3.331 | -64.4 dBc at 3961 MHz | none | none | 312 |
| tt | 3:1 at 270 deg | 30.0 - j40.0 | 13.98 | 1.342 | 2.214 | 3.144 | 3.967 | 3.974 | -76.3 dBc at 437 MHz (harmonic 40 folded by the 27 ps step); -92.7 dBc at 981 MHz | none | none | 284 |
| tt | 3:1 at 315 deg | 69.1 - j65.1 | 13.15 | 1.341 | 2.228 | 3.157 | 3.989 | 3.984 | -69.1 dBc at 468 MHz (harmonic 41 folded by the 27 ps step); -75.2 dBc at 2694 MHz | none | none | 287 |

## Lower levels

| Corner | Load | Level (dBm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 50 ohm | -6 | 16.49 | 1.279 | 2.448 | 3.029 | 4.262 | 4.228 |
| ff_cold | 50 ohm | -3 | 17.05 | 1.370 | 2.522 | 3.110 | 4.349 | 4.313 |
| ff_cold | 3:1 at 0 deg | -6 | 13.41 | 1.499 | 2.906 | 3.422 | 4.764 | 4.693 |
| ff_cold | 3:1 at 0 deg | -3 | 13.57 | 1.630 | 3.060 | 3.510 | 4.935 | 4.845 |
| ff_cold | 3:1 at 45 deg | -6 | 13.82 | 1.369 | 3.606 | 4.219 | 5.495 | 5.307 |
| ff_cold | 3:1 at 45 deg | -3 | 13.97 | 1.551 | 3.782 | 4.242 | 5.689 | 5.488 |
| ff_cold | 3:1 at 90 deg | -6 | 14.96 | 1.415 | 3.773 | 4.507 | 5.645 | 5.389 |
| ff_cold | 3:1 at 90 deg | -3 | 15.30 | 1.574 | 4.274 | 4.921 | 6.186 | 5.898 |
| ff_cold | 3:1 at 135 deg | -6 | 14.88 | 1.360 | 3.073 | 3.865 | 4.882 | 4.606 |
| ff_cold | 3:1 at 135 deg | -3 | 16.47 | 1.565 | 4.050 | 4.791 | 5.919 | 5.539 |
| ff_cold | 3:1 at 180 deg | -6 | 14.22 | 1.224 | 1.598 | 2.208 | 3.367 | 3.287 |
| ff_cold | 3:1 at 180 deg | -3 | 15.92 | 1.357 | 1.923 | 2.651 | 3.716 | 3.585 |
| ff_cold | 3:1 at 225 deg | -6 | 14.46 | 1.313 | 1.862 | 2.723 | 3.624 | 3.625 |
| ff_cold | 3:1 at 225 deg | -3 | 15.94 | 1.397 | 2.106 | 3.007 | 3.897 | 3.896 |
| ff_cold | 3:1 at 270 deg | -6 | 14.69 | 1.473 | 2.561 | 3.418 | 4.362 | 4.374 |
| ff_cold | 3:1 at 270 deg | -3 | 15.37 | 1.530 | 2.650 | 3.538 | 4.489 | 4.498 |
| ff_cold | 3:1 at 315 deg | -6 | 13.89 | 1.504 | 2.594 | 3.448 | 4.406 | 4.413 |
| ff_cold | 3:1 at 315 deg | -3 | 14.17 | 1.627 | 2.645 | 3.522 | 4.467 | 4.471 |
| ff_hot_high | 3:1 at 0 deg | -6 | 13.07 | 1.448 | 2.667 | 3.159 | 4.496 | 4.438 |
| ff_hot_high | 3:1 at 0 deg | -3 | 13.24 | 1.558 | 2.771 | 3.224 | 4.613 | 4.544 |
| ff_hot_high | 3:1 at 45 deg | -6 | 13.43 | 1.321 | 3.257 | 3.883 | 5.107 | 4.953 |
| ff_hot_high | 3:1 at 45 deg | -3 | 13.61 | 1.401 | 3.408 | 3.934 | 5.279 | 5.113 |
| ff_hot_high | 3:1 at 90 deg | -6 | 14.06 | 1.252 | 3.158 | 3.893 | 4.981 | 4.808 |
| ff_hot_high | 3:1 at 90 deg | -3 | 14.62 | 1.397 | 3.692 | 4.376 | 5.553 | 5.327 |
| ff_hot_high | 3:1 at 135 deg | -6 | 12.88 | 1.233 | 2.367 | 3.152 | 4.129 | 3.931 |
| ff_hot_high | 3:1 at 135 deg | -3 | 14.32 | 1.365 | 3.088 | 3.838 | 4.891 | 4.602 |
| ff_hot_high | 3:1 at 180 deg | -6 | 12.24 | 1.208 | 1.337 | 1.954 | 3.079 | 3.028 |
| ff_hot_high | 3:1 at 180 deg | -3 | 13.69 | 1.303 | 1.546 | 2.177 | 3.305 | 3.223 |
| ff_hot_high | 3:1 at 225 deg | -6 | 12.56 | 1.267 | 1.561 | 2.387 | 3.310 | 3.311 |
| ff_hot_high | 3:1 at 225 deg | -3 | 13.92 | 1.374 | 1.752 | 2.588 | 3.521 | 3.518 |
| ff_hot_high | 3:1 at 270 deg | -6 | 13.49 | 1.447 | 2.292 | 3.120 | 4.083 | 4.087 |
| ff_hot_high | 3:1 at 270 deg | -3 | 14.31 | 1.494 | 2.441 | 3.288 | 4.253 | 4.258 |
| ff_hot_high | 3:1 at 315 deg | -6 | 13.43 | 1.468 | 2.473 | 3.276 | 4.290 | 4.296 |
| ff_hot_high | 3:1 at 315 deg | -3 | 13.73 | 1.577 | 2.498 | 3.345 | 4.319 | 4.329 |
| tt | 3:1 at 0 deg | -6 | 12.41 | 1.233 | 2.428 | 3.013 | 4.191 | 4.131 |
| tt | 3:1 at 0 deg | -3 | 12.54 | 1.306 | 2.502 | 3.049 | 4.275 | 4.206 |
| tt | 3:1 at 45 deg | -6 | 12.75 | 1.169 | 2.975 | 3.660 | 4.758 | 4.609 |
| tt | 3:1 at 45 deg | -3 | 12.89 | 1.231 | 3.087 | 3.672 | 4.883 | 4.721 |
| tt | 3:1 at 90 deg | -6 | 13.65 | 1.159 | 3.044 | 3.832 | 4.815 | 4.632 |
| tt | 3:1 at 90 deg | -3 | 13.99 | 1.259 | 3.417 | 4.151 | 5.214 | 4.992 |
| tt | 3:1 at 135 deg | -6 | 12.97 | 1.143 | 2.463 | 3.297 | 4.189 | 3.971 |
| tt | 3:1 at 135 deg | -3 | 14.16 | 1.254 | 3.092 | 3.885 | 4.855 | 4.569 |
| tt | 3:1 at 180 deg | -6 | 12.33 | 1.015 | 1.298 | 1.931 | 2.916 | 2.856 |
| tt | 3:1 at 180 deg | -3 | 13.49 | 1.105 | 1.404 | 2.222 | 3.113 | 3.024 |
| tt | 3:1 at 225 deg | -6 | 12.56 | 1.140 | 1.425 | 2.332 | 3.115 | 3.119 |
| tt | 3:1 at 225 deg | -3 | 13.65 | 1.189 | 1.568 | 2.494 | 3.275 | 3.275 |
| tt | 3:1 at 270 deg | -6 | 13.20 | 1.295 | 2.104 | 3.009 | 3.825 | 3.832 |
| tt | 3:1 at 270 deg | -3 | 13.80 | 1.330 | 2.189 | 3.116 | 3.937 | 3.943 |
| tt | 3:1 at 315 deg | -6 | 12.83 | 1.276 | 2.199 | 3.098 | 3.937 | 3.948 |
| tt | 3:1 at 315 deg | -3 | 13.07 | 1.322 | 2.224 | 3.149 | 3.964 | 3.976 |

## Settling

Each figure of the measured window minus the same figure of the 10 cycles before it. At 0 dBm the measured window holds 91 cycles against the early window's 10, so a peak that varies from cycle to cycle also reads higher there.

| Corner | Load | Level (dBm) | Pout (dB) | lv (V) | hv gate (V) | hv drain-source (V) |
|---|---|---|---|---|---|---|
| ff_cold | 50 ohm | -6 | +0.004 | +0.000 | -0.000 | +0.000 |
| ff_cold | 50 ohm | -3 | +0.001 | +0.000 | -0.000 | -0.000 |
| ff_cold | 50 ohm | 0 | +0.001 | +0.000 | -0.000 | -0.000 |
| ff_cold | 3:1 at 0 deg | -6 | +0.003 | +0.000 | +0.001 | +0.001 |
| ff_cold | 3:1 at 0 deg | -3 | -0.000 | -0.000 | -0.001 | -0.000 |
| ff_cold | 3:1 at 0 deg | 0 | -0.000 | -0.000 | -0.001 | +0.000 |
| ff_cold | 3:1 at 45 deg | -6 | -0.000 | +0.000 | +0.004 | +0.000 |
| ff_cold | 3:1 at 45 deg | -3 | +0.001 | +0.001 | +0.005 | +0.002 |
| ff_cold | 3:1 at 45 deg | 0 | +0.002 | +0.000 | +0.004 | +0.003 |
| ff_cold | 3:1 at 90 deg | -6 | +0.001 | +0.002 | +0.004 | +0.004 |
| ff_cold | 3:1 at 90 deg | -3 | +0.003 | -0.003 | +0.001 | +0.003 |
| ff_cold | 3:1 at 90 deg | 0 | +0.008 | +0.000 | -0.000 | +0.002 |
| ff_cold | 3:1 at 135 deg | -6 | +0.010 | +0.001 | +0.003 | +0.003 |
| ff_cold | 3:1 at 135 deg | -3 | +0.004 | +0.004 | +0.005 | +0.007 |
| ff_cold | 3:1 at 135 deg | 0 | +0.006 | +0.001 | +0.002 | +0.004 |
| ff_cold | 3:1 at 180 deg | -6 | +0.009 | +0.000 | +0.002 | +0.001 |
| ff_cold | 3:1 at 180 deg | -3 | +0.002 | +0.000 | +0.000 | +0.000 |
| ff_cold | 3:1 at 180 deg | 0 | -0.001 | +0.001 | +0.061 | +0.049 |
| ff_cold | 3:1 at 225 deg | -6 | +0.008 | +0.000 | +0.001 | +0.002 |
| ff_cold | 3:1 at 225 deg | -3 | +0.002 | +0.000 | +0.000 | +0.000 |
| ff_cold | 3:1 at 225 deg | 0 | +0.002 | +0.000 | +0.000 | +0.000 |
| ff_cold | 3:1 at 270 deg | -6 | +0.006 | +0.001 | -0.000 | +0.001 |
| ff_cold | 3:1 at 270 deg | -3 | +0.001 | -0.000 | -0.001 | -0.004 |
| ff_cold | 3:1 at 270 deg | 0 | +0.001 | +0.000 | +0.000 | +0.006 |
| ff_cold | 3:1 at 315 deg | -6 | +0.002 | +0.000 | +0.000 | +0.001 |
| ff_cold | 3:1 at 315 deg | -3 | +0.001 | -0.000 | -0.000 | -0.003 |
| ff_cold | 3:1 at 315 deg | 0 | -0.000 | +0.001 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 0 deg | -6 | +0.001 | +0.000 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 0 deg | -3 | +0.000 | -0.000 | +0.000 | +0.002 |
| ff_hot_high | 3:1 at 0 deg | 0 | +0.001 | +0.000 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 45 deg | -6 | +0.001 | +0.000 | +0.002 | +0.004 |
| ff_hot_high | 3:1 at 45 deg | -3 | +0.000 | -0.000 | -0.000 | -0.000 |
| ff_hot_high | 3:1 at 45 deg | 0 | +0.003 | +0.001 | +0.001 | -0.001 |
| ff_hot_high | 3:1 at 90 deg | -6 | +0.005 | +0.001 | +0.001 | +0.002 |
| ff_hot_high | 3:1 at 90 deg | -3 | +0.004 | +0.001 | -0.002 | -0.000 |
| ff_hot_high | 3:1 at 90 deg | 0 | +0.005 | +0.002 | -0.000 | +0.002 |
| ff_hot_high | 3:1 at 135 deg | -6 | +0.007 | +0.001 | +0.005 | +0.001 |
| ff_hot_high | 3:1 at 135 deg | -3 | +0.003 | +0.001 | +0.003 | +0.002 |
| ff_hot_high | 3:1 at 135 deg | 0 | +0.006 | +0.001 | +0.002 | +0.002 |
| ff_hot_high | 3:1 at 180 deg | -6 | +0.006 | +0.000 | +0.001 | +0.000 |
| ff_hot_high | 3:1 at 180 deg | -3 | +0.001 | -0.000 | +0.000 | +0.001 |
| ff_hot_high | 3:1 at 180 deg | 0 | +0.002 | +0.000 | -0.000 | -0.000 |
| ff_hot_high | 3:1 at 225 deg | -6 | +0.008 | +0.000 | +0.000 | +0.001 |
| ff_hot_high | 3:1 at 225 deg | -3 | +0.000 | +0.000 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 225 deg | 0 | +0.001 | +0.000 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 270 deg | -6 | +0.005 | -0.000 | +0.001 | -0.000 |
| ff_hot_high | 3:1 at 270 deg | -3 | +0.002 | -0.000 | -0.000 | -0.000 |
| ff_hot_high | 3:1 at 270 deg | 0 | +0.002 | +0.000 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 315 deg | -6 | +0.002 | +0.000 | -0.000 | +0.000 |
| ff_hot_high | 3:1 at 315 deg | -3 | +0.000 | +0.001 | -0.000 | +0.003 |
| ff_hot_high | 3:1 at 315 deg | 0 | +0.000 | +0.000 | +0.000 | +0.007 |
| tt | 3:1 at 0 deg | -6 | +0.002 | -0.000 | -0.001 | +0.001 |
| tt | 3:1 at 0 deg | -3 | +0.000 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 0 deg | 0 | +0.001 | +0.002 | +0.003 | -0.000 |
| tt | 3:1 at 45 deg | -6 | +0.002 | +0.000 | +0.001 | +0.001 |
| tt | 3:1 at 45 deg | -3 | +0.000 | +0.000 | +0.002 | -0.001 |
| tt | 3:1 at 45 deg | 0 | +0.002 | +0.001 | +0.002 | +0.003 |
| tt | 3:1 at 90 deg | -6 | +0.005 | +0.001 | -0.001 | -0.000 |
| tt | 3:1 at 90 deg | -3 | +0.001 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 90 deg | 0 | +0.005 | +0.001 | +0.000 | +0.000 |
| tt | 3:1 at 135 deg | -6 | +0.014 | +0.000 | +0.003 | +0.003 |
| tt | 3:1 at 135 deg | -3 | +0.002 | -0.000 | +0.001 | +0.001 |
| tt | 3:1 at 135 deg | 0 | +0.005 | +0.001 | +0.002 | +0.002 |
| tt | 3:1 at 180 deg | -6 | +0.013 | -0.000 | +0.000 | +0.001 |
| tt | 3:1 at 180 deg | -3 | +0.002 | +0.000 | +0.000 | -0.000 |
| tt | 3:1 at 180 deg | 0 | +0.002 | +0.001 | +0.000 | +0.000 |
| tt | 3:1 at 225 deg | -6 | +0.012 | +0.002 | +0.003 | +0.002 |
| tt | 3:1 at 225 deg | -3 | -0.001 | -0.002 | +0.002 | +0.002 |
| tt | 3:1 at 225 deg | 0 | +0.003 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 270 deg | -6 | +0.008 | +0.001 | +0.001 | +0.002 |
| tt | 3:1 at 270 deg | -3 | +0.002 | +0.000 | +0.001 | -0.003 |
| tt | 3:1 at 270 deg | 0 | +0.003 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 315 deg | -6 | +0.003 | +0.001 | +0.001 | -0.000 |
| tt | 3:1 at 315 deg | -3 | -0.000 | +0.000 | -0.001 | -0.000 |
| tt | 3:1 at 315 deg | 0 | +0.000 | +0.000 | +0.000 | +0.009 |

Cases run: 25 of 25 measured, ngspice CPU 135 min in all.
