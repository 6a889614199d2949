# Load mismatch

Written by `bench/mismatch_record.py`. The runs were made at commit 60989a2, and `python3 bench/mismatch_record.py --reuse` measured them again at commit 70558f3. Each corner's deck comes from `signoff sim bench/mismatch.toml mismatch --corner CORNER`, which simulates the extracted pa_core with the driver, the bias and the protection as schematics and runs the deck's own load (3:1 at 90 deg); every other load is a copy of that deck with `phase_deg` and `reflection` changed, run by ngspice in the same way. The design has the load protection `pa_protect`.

The source steps through -6, -3 and 0 dBm available (0 dBm is full output), 0.2 us a step at 13.5p. Each level is measured over its last 10 cycles, and 0 dBm, which lasts 0.1 us longer, over its last 91 cycles. The load is a resistor in series with an inductor or a capacitor that gives Z = 50(1 + Gamma)/(1 - Gamma) at 915 MHz. Pout is 0.5 Re(V conj(I)) of the load's own voltage and current at 915 MHz. lv is the largest terminal-pair voltage of a signal-path sg13_lv device, hv gate the largest sg13_hv gate-to-terminal voltage, hv drain-source the largest sg13_hv drain-source voltage, hv drain, rf's the figure hv_drain_vmax_v as the `rf` bench computes it (drain-source or the output device's drain to VSSPA, its body), and the drain peak that of the VDDPA pad, each over the measured window. The largest spur is the largest line of the load voltage's spectrum over the 0 dBm window that is neither DC nor a harmonic of 915 MHz (Blackman-Harris, 10 MHz bins, up to 10 GHz; a line within 50 MHz of a harmonic is hidden). Where a harmonic above half the rate of the time step folds onto that line, the table names it and gives the largest line that no harmonic folds onto beside it.

| Limit | lv | hv gate | hv drain-source |
|---|---|---|---|
| Settled | 1.5 V | 3.3 V | 4.2 V |
| Instantaneous | 2.0 V | 3.3 V | 5.3 V |

## Worst 3:1 phase at full output

| Corner | lv (V) | hv gate (V) | hv drain-source (V) | Largest line that is no fold (dBc) | Cases measured |
|---|---|---|---|---|---|
| ff_cold | 1.633 (3:1 at 315 deg) | 3.310 (3:1 at 135 deg) | 4.093 (3:1 at 135 deg) | -70.6 (3:1 at 90 deg) | 8 of 8 |
| ff_hot_high | 1.588 (3:1 at 315 deg) | 3.328 (3:1 at 135 deg) | 4.060 (3:1 at 135 deg) | -66.8 (3:1 at 180 deg) | 8 of 8 |
| tt | 1.323 (3:1 at 270 deg) | 3.478 (3:1 at 135 deg) | 4.226 (3:1 at 135 deg) | -67.8 (3:1 at 135 deg) | 8 of 8 |

## Full output, 0 dBm available

| Corner | Load | Z (ohm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) | Largest spur | Over a settled limit | Over an instantaneous limit | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 50 ohm | 50.0 + j0.0 | 17.22 | 1.395 | 2.536 | 3.124 | 4.367 | 4.334 | -92.8 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -97.0 dBc at 1010 MHz | none | none | 255 |
| ff_cold | 3:1 at 0 deg | 150.0 + j0.0 | 13.62 | 1.624 | 3.064 | 3.509 | 4.945 | 4.839 | -75.5 dBc at 2589 MHz | lv | none | 265 |
| ff_cold | 3:1 at 45 deg | 69.1 + j65.1 | 13.56 | 1.277 | 3.307 | 3.998 | 5.175 | 5.019 | -74.3 dBc at 3141 MHz | hv gate | hv gate | 256 |
| ff_cold | 3:1 at 90 deg | 30.0 + j40.0 | 14.44 | 1.252 | 3.255 | 4.025 | 5.100 | 4.917 | -70.6 dBc at 2934 MHz | none | none | 246 |
| ff_cold | 3:1 at 135 deg | 19.2 + j18.1 | 15.34 | 1.390 | 3.310 | 4.093 | 5.137 | 4.837 | -71.4 dBc at 3165 MHz | hv gate | hv gate | 255 |
| ff_cold | 3:1 at 180 deg | 16.7 + j0.0 | 16.36 | 1.391 | 2.173 | 3.008 | 3.942 | 3.710 | -92.2 dBc at 849 MHz (harmonic 80 folded by the 13.5 ps step); -97.3 dBc at 1010 MHz | none | none | 249 |
| ff_cold | 3:1 at 225 deg | 19.2 - j18.1 | 16.24 | 1.456 | 2.163 | 3.071 | 3.949 | 3.948 | -93.1 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.5 dBc at 819 MHz | none | none | 273 |
| ff_cold | 3:1 at 270 deg | 30.0 - j40.0 | 15.48 | 1.544 | 2.688 | 3.604 | 4.492 | 4.513 | -92.0 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -95.9 dBc at 819 MHz | lv | none | 288 |
| ff_cold | 3:1 at 315 deg | 69.1 - j65.1 | 14.23 | 1.633 | 2.699 | 3.609 | 4.522 | 4.522 | -92.6 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.4 dBc at 819 MHz | lv | none | 288 |
| ff_hot_high | 3:1 at 0 deg | 150.0 + j0.0 | 13.31 | 1.581 | 2.810 | 3.264 | 4.655 | 4.581 | -70.3 dBc at 2450 MHz | lv | none | 278 |
| ff_hot_high | 3:1 at 45 deg | 69.1 + j65.1 | 13.50 | 1.333 | 3.298 | 3.907 | 5.157 | 5.003 | -71.5 dBc at 3021 MHz | none | none | 285 |
| ff_hot_high | 3:1 at 90 deg | 30.0 + j40.0 | 14.23 | 1.277 | 3.295 | 4.020 | 5.132 | 4.944 | -73.1 dBc at 3261 MHz | none | none | 242 |
| ff_hot_high | 3:1 at 135 deg | 19.2 + j18.1 | 14.53 | 1.405 | 3.328 | 4.060 | 5.145 | 4.844 | -69.3 dBc at 3609 MHz (harmonic 77 folded by the 13.5 ps step); -75.4 dBc at 3522 MHz | hv gate | hv gate | 275 |
| ff_hot_high | 3:1 at 180 deg | 16.7 + j0.0 | 14.16 | 1.345 | 1.658 | 2.429 | 3.415 | 3.313 | -66.8 dBc at 3314 MHz | none | none | 288 |
| ff_hot_high | 3:1 at 225 deg | 19.2 - j18.1 | 14.31 | 1.430 | 1.822 | 2.673 | 3.586 | 3.582 | -92.7 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.4 dBc at 819 MHz | none | none | 279 |
| ff_hot_high | 3:1 at 270 deg | 30.0 - j40.0 | 14.34 | 1.499 | 2.478 | 3.353 | 4.266 | 4.274 | -92.8 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -96.9 dBc at 1010 MHz | none | none | 286 |
| ff_hot_high | 3:1 at 315 deg | 69.1 - j65.1 | 13.76 | 1.588 | 2.561 | 3.431 | 4.359 | 4.366 | -92.8 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -96.7 dBc at 819 MHz | lv | none | 283 |
| tt | 3:1 at 0 deg | 150.0 + j0.0 | 12.58 | 1.303 | 2.491 | 3.031 | 4.263 | 4.190 | -78.1 dBc at 2054 MHz | none | none | 301 |
| tt | 3:1 at 45 deg | 69.1 + j65.1 | 12.98 | 1.266 | 3.067 | 3.600 | 4.865 | 4.696 | -70.9 dBc at 2695 MHz (harmonic 78 folded by the 13.5 ps step); -74.0 dBc at 2916 MHz | none | none | 301 |
| tt | 3:1 at 90 deg | 30.0 + j40.0 | 14.09 | 1.264 | 3.472 | 4.191 | 5.272 | 5.044 | -71.7 dBc at 2957 MHz | hv gate | hv gate | 252 |
| tt | 3:1 at 135 deg | 19.2 + j18.1 | 14.56 | 1.308 | 3.478 | 4.226 | 5.258 | 4.930 | -67.8 dBc at 3025 MHz | hv gate, hv drain-source | hv gate | 281 |
| tt | 3:1 at 180 deg | 16.7 + j0.0 | 13.79 | 1.171 | 1.547 | 2.431 | 3.231 | 3.090 | -92.9 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -96.9 dBc at 819 MHz | none | none | 270 |
| tt | 3:1 at 225 deg | 19.2 - j18.1 | 13.87 | 1.198 | 1.599 | 2.540 | 3.307 | 3.306 | -92.8 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -96.9 dBc at 819 MHz | none | none | 274 |
| tt | 3:1 at 270 deg | 30.0 - j40.0 | 13.88 | 1.323 | 2.213 | 3.163 | 3.942 | 3.952 | -92.6 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.5 dBc at 819 MHz | none | none | 266 |
| tt | 3:1 at 315 deg | 69.1 - j65.1 | 13.10 | 1.314 | 2.259 | 3.205 | 3.991 | 3.996 | -92.9 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.4 dBc at 819 MHz | none | none | 249 |

## Lower levels

| Corner | Load | Level (dBm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 50 ohm | -6 | 16.48 | 1.278 | 2.441 | 3.027 | 4.251 | 4.217 |
| ff_cold | 50 ohm | -3 | 17.06 | 1.364 | 2.517 | 3.106 | 4.342 | 4.308 |
| ff_cold | 3:1 at 0 deg | -6 | 13.41 | 1.488 | 2.892 | 3.414 | 4.750 | 4.667 |
| ff_cold | 3:1 at 0 deg | -3 | 13.57 | 1.601 | 3.028 | 3.505 | 4.902 | 4.807 |
| ff_cold | 3:1 at 45 deg | -6 | 13.76 | 1.312 | 3.508 | 4.175 | 5.386 | 5.206 |
| ff_cold | 3:1 at 45 deg | -3 | 13.59 | 1.275 | 3.306 | 4.004 | 5.175 | 5.022 |
| ff_cold | 3:1 at 90 deg | -6 | 14.74 | 1.297 | 3.443 | 4.202 | 5.296 | 5.088 |
| ff_cold | 3:1 at 90 deg | -3 | 14.52 | 1.256 | 3.269 | 4.038 | 5.115 | 4.933 |
| ff_cold | 3:1 at 135 deg | -6 | 14.86 | 1.343 | 3.076 | 3.864 | 4.882 | 4.605 |
| ff_cold | 3:1 at 135 deg | -3 | 15.63 | 1.405 | 3.414 | 4.192 | 5.248 | 4.941 |
| ff_cold | 3:1 at 180 deg | -6 | 14.14 | 1.212 | 1.585 | 2.205 | 3.342 | 3.267 |
| ff_cold | 3:1 at 180 deg | -3 | 15.83 | 1.343 | 1.891 | 2.638 | 3.673 | 3.551 |
| ff_cold | 3:1 at 225 deg | -6 | 14.36 | 1.294 | 1.852 | 2.714 | 3.598 | 3.598 |
| ff_cold | 3:1 at 225 deg | -3 | 15.83 | 1.384 | 2.110 | 3.002 | 3.873 | 3.875 |
| ff_cold | 3:1 at 270 deg | -6 | 14.61 | 1.452 | 2.562 | 3.421 | 4.351 | 4.357 |
| ff_cold | 3:1 at 270 deg | -3 | 15.29 | 1.501 | 2.672 | 3.567 | 4.474 | 4.491 |
| ff_cold | 3:1 at 315 deg | -6 | 13.86 | 1.477 | 2.623 | 3.486 | 4.431 | 4.432 |
| ff_cold | 3:1 at 315 deg | -3 | 14.14 | 1.604 | 2.695 | 3.588 | 4.514 | 4.513 |
| ff_hot_high | 3:1 at 0 deg | -6 | 13.07 | 1.441 | 2.658 | 3.161 | 4.484 | 4.429 |
| ff_hot_high | 3:1 at 0 deg | -3 | 13.24 | 1.541 | 2.758 | 3.226 | 4.598 | 4.530 |
| ff_hot_high | 3:1 at 45 deg | -6 | 13.46 | 1.309 | 3.234 | 3.860 | 5.082 | 4.933 |
| ff_hot_high | 3:1 at 45 deg | -3 | 13.53 | 1.330 | 3.301 | 3.912 | 5.160 | 5.003 |
| ff_hot_high | 3:1 at 90 deg | -6 | 14.11 | 1.237 | 3.163 | 3.894 | 4.984 | 4.813 |
| ff_hot_high | 3:1 at 90 deg | -3 | 14.34 | 1.283 | 3.323 | 4.045 | 5.161 | 4.974 |
| ff_hot_high | 3:1 at 135 deg | -6 | 12.83 | 1.215 | 2.359 | 3.145 | 4.112 | 3.922 |
| ff_hot_high | 3:1 at 135 deg | -3 | 14.29 | 1.352 | 3.098 | 3.845 | 4.896 | 4.619 |
| ff_hot_high | 3:1 at 180 deg | -6 | 12.14 | 1.195 | 1.330 | 1.952 | 3.060 | 3.014 |
| ff_hot_high | 3:1 at 180 deg | -3 | 13.58 | 1.290 | 1.527 | 2.166 | 3.273 | 3.199 |
| ff_hot_high | 3:1 at 225 deg | -6 | 12.44 | 1.249 | 1.548 | 2.380 | 3.284 | 3.285 |
| ff_hot_high | 3:1 at 225 deg | -3 | 13.80 | 1.357 | 1.733 | 2.581 | 3.489 | 3.486 |
| ff_hot_high | 3:1 at 270 deg | -6 | 13.37 | 1.425 | 2.284 | 3.119 | 4.048 | 4.053 |
| ff_hot_high | 3:1 at 270 deg | -3 | 14.18 | 1.470 | 2.434 | 3.299 | 4.217 | 4.224 |
| ff_hot_high | 3:1 at 315 deg | -6 | 13.37 | 1.443 | 2.481 | 3.305 | 4.282 | 4.290 |
| ff_hot_high | 3:1 at 315 deg | -3 | 13.68 | 1.548 | 2.534 | 3.387 | 4.329 | 4.338 |
| tt | 3:1 at 0 deg | -6 | 12.40 | 1.222 | 2.407 | 2.998 | 4.166 | 4.104 |
| tt | 3:1 at 0 deg | -3 | 12.54 | 1.291 | 2.482 | 3.040 | 4.252 | 4.181 |
| tt | 3:1 at 45 deg | -6 | 12.80 | 1.163 | 2.952 | 3.633 | 4.732 | 4.583 |
| tt | 3:1 at 45 deg | -3 | 12.93 | 1.219 | 3.056 | 3.648 | 4.850 | 4.684 |
| tt | 3:1 at 90 deg | -6 | 13.71 | 1.141 | 3.044 | 3.828 | 4.812 | 4.629 |
| tt | 3:1 at 90 deg | -3 | 14.06 | 1.241 | 3.406 | 4.137 | 5.200 | 4.977 |
| tt | 3:1 at 135 deg | -6 | 12.93 | 1.126 | 2.460 | 3.293 | 4.179 | 3.958 |
| tt | 3:1 at 135 deg | -3 | 14.14 | 1.235 | 3.100 | 3.891 | 4.859 | 4.572 |
| tt | 3:1 at 180 deg | -6 | 12.23 | 1.003 | 1.293 | 1.924 | 2.894 | 2.841 |
| tt | 3:1 at 180 deg | -3 | 13.39 | 1.103 | 1.381 | 2.211 | 3.079 | 2.998 |
| tt | 3:1 at 225 deg | -6 | 12.44 | 1.124 | 1.415 | 2.323 | 3.092 | 3.096 |
| tt | 3:1 at 225 deg | -3 | 13.52 | 1.175 | 1.557 | 2.489 | 3.248 | 3.249 |
| tt | 3:1 at 270 deg | -6 | 13.09 | 1.275 | 2.099 | 3.009 | 3.804 | 3.808 |
| tt | 3:1 at 270 deg | -3 | 13.70 | 1.310 | 2.196 | 3.132 | 3.911 | 3.920 |
| tt | 3:1 at 315 deg | -6 | 12.77 | 1.260 | 2.223 | 3.130 | 3.947 | 3.951 |
| tt | 3:1 at 315 deg | -3 | 13.02 | 1.297 | 2.258 | 3.191 | 3.987 | 3.990 |

## Settling

Each figure of the measured window minus the same figure of the 10 cycles before it. At 0 dBm the measured window holds 91 cycles against the early window's 10, so a peak that varies from cycle to cycle also reads higher there.

| Corner | Load | Level (dBm) | Pout (dB) | lv (V) | hv gate (V) | hv drain-source (V) |
|---|---|---|---|---|---|---|
| ff_cold | 50 ohm | -6 | +0.005 | +0.001 | +0.001 | -0.000 |
| ff_cold | 50 ohm | -3 | +0.001 | +0.000 | -0.000 | -0.000 |
| ff_cold | 50 ohm | 0 | +0.001 | +0.000 | +0.000 | +0.000 |
| ff_cold | 3:1 at 0 deg | -6 | +0.001 | +0.000 | +0.001 | +0.001 |
| ff_cold | 3:1 at 0 deg | -3 | +0.000 | +0.000 | +0.000 | +0.000 |
| ff_cold | 3:1 at 0 deg | 0 | +0.002 | +0.002 | +0.012 | +0.012 |
| ff_cold | 3:1 at 45 deg | -6 | -0.021 | -0.010 | -0.022 | -0.016 |
| ff_cold | 3:1 at 45 deg | -3 | -0.012 | -0.002 | -0.015 | -0.013 |
| ff_cold | 3:1 at 45 deg | 0 | -0.043 | -0.002 | -0.008 | -0.007 |
| ff_cold | 3:1 at 90 deg | -6 | -0.026 | -0.007 | -0.025 | -0.024 |
| ff_cold | 3:1 at 90 deg | -3 | -0.018 | -0.003 | -0.014 | -0.013 |
| ff_cold | 3:1 at 90 deg | 0 | -0.064 | -0.003 | -0.011 | -0.010 |
| ff_cold | 3:1 at 135 deg | -6 | +0.014 | +0.001 | +0.004 | +0.004 |
| ff_cold | 3:1 at 135 deg | -3 | -0.032 | -0.003 | -0.021 | -0.020 |
| ff_cold | 3:1 at 135 deg | 0 | -0.093 | -0.002 | -0.010 | -0.010 |
| ff_cold | 3:1 at 180 deg | -6 | +0.011 | +0.000 | +0.001 | +0.000 |
| ff_cold | 3:1 at 180 deg | -3 | +0.003 | +0.000 | +0.003 | +0.002 |
| ff_cold | 3:1 at 180 deg | 0 | +0.003 | +0.001 | +0.001 | +0.001 |
| ff_cold | 3:1 at 225 deg | -6 | +0.010 | +0.000 | +0.001 | +0.003 |
| ff_cold | 3:1 at 225 deg | -3 | +0.002 | +0.000 | +0.001 | +0.000 |
| ff_cold | 3:1 at 225 deg | 0 | +0.002 | +0.001 | +0.000 | +0.003 |
| ff_cold | 3:1 at 270 deg | -6 | +0.007 | +0.001 | -0.001 | -0.003 |
| ff_cold | 3:1 at 270 deg | -3 | +0.001 | -0.000 | -0.001 | +0.003 |
| ff_cold | 3:1 at 270 deg | 0 | +0.001 | +0.001 | +0.000 | +0.000 |
| ff_cold | 3:1 at 315 deg | -6 | +0.003 | +0.001 | -0.001 | +0.000 |
| ff_cold | 3:1 at 315 deg | -3 | +0.000 | -0.000 | +0.003 | +0.001 |
| ff_cold | 3:1 at 315 deg | 0 | +0.000 | +0.000 | +0.000 | +0.001 |
| ff_hot_high | 3:1 at 0 deg | -6 | +0.002 | +0.001 | -0.000 | +0.001 |
| ff_hot_high | 3:1 at 0 deg | -3 | +0.000 | +0.000 | +0.000 | +0.001 |
| ff_hot_high | 3:1 at 0 deg | 0 | -0.003 | -0.000 | +0.000 | +0.003 |
| ff_hot_high | 3:1 at 45 deg | -6 | +0.000 | +0.000 | +0.000 | +0.001 |
| ff_hot_high | 3:1 at 45 deg | -3 | -0.011 | -0.004 | -0.009 | -0.006 |
| ff_hot_high | 3:1 at 45 deg | 0 | -0.037 | -0.003 | -0.009 | -0.004 |
| ff_hot_high | 3:1 at 90 deg | -6 | +0.005 | +0.001 | +0.001 | +0.001 |
| ff_hot_high | 3:1 at 90 deg | -3 | -0.022 | -0.005 | -0.020 | -0.018 |
| ff_hot_high | 3:1 at 90 deg | 0 | -0.082 | -0.004 | -0.016 | -0.014 |
| ff_hot_high | 3:1 at 135 deg | -6 | +0.009 | +0.001 | -0.001 | +0.003 |
| ff_hot_high | 3:1 at 135 deg | -3 | +0.002 | -0.000 | -0.001 | +0.000 |
| ff_hot_high | 3:1 at 135 deg | 0 | -0.090 | -0.002 | -0.021 | -0.019 |
| ff_hot_high | 3:1 at 180 deg | -6 | +0.007 | +0.000 | +0.000 | -0.000 |
| ff_hot_high | 3:1 at 180 deg | -3 | +0.001 | +0.000 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 180 deg | 0 | +0.002 | +0.000 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 225 deg | -6 | +0.007 | +0.000 | +0.000 | +0.001 |
| ff_hot_high | 3:1 at 225 deg | -3 | +0.002 | +0.000 | +0.000 | -0.001 |
| ff_hot_high | 3:1 at 225 deg | 0 | +0.002 | +0.000 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 270 deg | -6 | +0.006 | +0.001 | -0.000 | +0.003 |
| ff_hot_high | 3:1 at 270 deg | -3 | -0.003 | +0.000 | -0.001 | +0.000 |
| ff_hot_high | 3:1 at 270 deg | 0 | -0.039 | -0.002 | -0.003 | -0.004 |
| ff_hot_high | 3:1 at 315 deg | -6 | +0.002 | +0.001 | +0.000 | -0.000 |
| ff_hot_high | 3:1 at 315 deg | -3 | -0.001 | -0.001 | +0.000 | -0.003 |
| ff_hot_high | 3:1 at 315 deg | 0 | -0.012 | -0.001 | +0.000 | -0.001 |
| tt | 3:1 at 0 deg | -6 | +0.002 | +0.000 | +0.001 | +0.001 |
| tt | 3:1 at 0 deg | -3 | +0.000 | -0.000 | +0.000 | +0.000 |
| tt | 3:1 at 0 deg | 0 | +0.000 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 45 deg | -6 | +0.002 | +0.001 | +0.001 | +0.001 |
| tt | 3:1 at 45 deg | -3 | +0.000 | -0.000 | +0.000 | +0.000 |
| tt | 3:1 at 45 deg | 0 | +0.001 | +0.001 | +0.000 | +0.001 |
| tt | 3:1 at 90 deg | -6 | +0.005 | +0.001 | +0.002 | +0.002 |
| tt | 3:1 at 90 deg | -3 | +0.000 | +0.000 | +0.002 | +0.001 |
| tt | 3:1 at 90 deg | 0 | -0.031 | -0.002 | -0.011 | -0.006 |
| tt | 3:1 at 135 deg | -6 | +0.017 | +0.000 | +0.007 | +0.008 |
| tt | 3:1 at 135 deg | -3 | +0.004 | +0.000 | +0.001 | +0.001 |
| tt | 3:1 at 135 deg | 0 | +0.004 | +0.000 | -0.000 | +0.000 |
| tt | 3:1 at 180 deg | -6 | +0.014 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 180 deg | -3 | +0.003 | -0.000 | -0.000 | +0.000 |
| tt | 3:1 at 180 deg | 0 | +0.004 | +0.001 | +0.001 | +0.001 |
| tt | 3:1 at 225 deg | -6 | +0.014 | +0.001 | +0.003 | +0.000 |
| tt | 3:1 at 225 deg | -3 | +0.003 | +0.001 | -0.000 | -0.000 |
| tt | 3:1 at 225 deg | 0 | +0.003 | +0.000 | +0.000 | +0.001 |
| tt | 3:1 at 270 deg | -6 | +0.010 | +0.000 | +0.003 | +0.003 |
| tt | 3:1 at 270 deg | -3 | +0.002 | -0.000 | +0.002 | +0.002 |
| tt | 3:1 at 270 deg | 0 | +0.002 | +0.000 | +0.000 | +0.001 |
| tt | 3:1 at 315 deg | -6 | +0.004 | -0.000 | -0.000 | +0.000 |
| tt | 3:1 at 315 deg | -3 | +0.001 | +0.000 | +0.001 | +0.002 |
| tt | 3:1 at 315 deg | 0 | +0.001 | +0.000 | +0.002 | +0.005 |

Cases run: 25 of 25 measured, ngspice CPU 113 min in all.
