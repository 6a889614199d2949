# Load mismatch

Written by `bench/mismatch_record.py`. `python3 bench/mismatch_record.py --jobs 4` ran it at commit d0d2067. Each corner's deck comes from `signoff sim bench/mismatch.toml mismatch --corner CORNER`, which simulates the extracted pa_core with the driver, the bias and the protection as schematics and runs the deck's own load (3:1 at 90 deg); every other load is a copy of that deck with `phase_deg` and `reflection` changed, run by ngspice in the same way. The design has the load protection `pa_protect`.

The source steps through -6, -3 and 0 dBm available (0 dBm is full output), 0.2 us a step at 13.5p. Each level is measured over its last 10 cycles, and 0 dBm, which lasts 0.4 us longer, over its last 91 cycles, which end 1 us after the start, where the settled limits apply. The load is a resistor in series with an inductor or a capacitor that gives Z = 50(1 + Gamma)/(1 - Gamma) at 915 MHz. Pout is 0.5 Re(V conj(I)) of the load's own voltage and current at 915 MHz. lv is the largest terminal-pair voltage of a signal-path sg13_lv device, hv gate the largest sg13_hv gate-to-terminal voltage, hv drain-source the largest sg13_hv drain-source voltage, hv drain, rf's the figure hv_drain_vmax_v as the `rf` bench computes it (drain-source or the output device's drain to VSSPA, its body), and the drain peak that of the VDDPA pad, each over the measured window. The largest spur is the largest line of the load voltage's spectrum over the 0 dBm window that is neither DC nor a harmonic of 915 MHz (Blackman-Harris, 10 MHz bins, up to 10 GHz; a line within 50 MHz of a harmonic is hidden). Where a harmonic above half the rate of the time step folds onto that line, the table names it and gives the largest line that no harmonic folds onto beside it.

| Limit | lv | hv gate | hv drain-source |
|---|---|---|---|
| Settled | 1.5 V | 3.3 V | 4.2 V |
| Instantaneous | 2.0 V | 3.3 V | 5.3 V |

## Worst 3:1 phase at full output

| Corner | lv (V) | hv gate (V) | hv drain-source (V) | Largest line that is no fold (dBc) | Cases measured |
|---|---|---|---|---|---|
| ff_cold | 1.442 (3:1 at 225 deg) | 3.170 (3:1 at 90 deg) | 3.939 (3:1 at 90 deg) | -64.7 (3:1 at 135 deg) | 8 of 8 |
| ff_hot_high | 1.416 (3:1 at 225 deg) | 3.072 (3:1 at 90 deg) | 3.807 (3:1 at 90 deg) | -75.7 (3:1 at 45 deg) | 8 of 8 |
| tt | 1.309 (3:1 at 270 deg) | 3.367 (3:1 at 135 deg) | 4.127 (3:1 at 135 deg) | -66.2 (3:1 at 135 deg) | 8 of 8 |

## Full output, 0 dBm available

| Corner | Load | Z (ohm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) | Largest spur | Over a settled limit | Over an instantaneous limit | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 50 ohm | 50.0 + j0.0 | 17.19 | 1.376 | 2.551 | 3.141 | 4.361 | 4.328 | -92.7 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.4 dBc at 819 MHz | none | none | 401 |
| ff_cold | 3:1 at 0 deg | 150.0 + j0.0 | 13.16 | 1.282 | 2.720 | 3.300 | 4.546 | 4.483 | -71.6 dBc at 2912 MHz | none | none | 410 |
| ff_cold | 3:1 at 45 deg | 69.1 + j65.1 | 13.37 | 1.215 | 3.138 | 3.852 | 4.969 | 4.835 | -73.6 dBc at 3045 MHz | none | none | 417 |
| ff_cold | 3:1 at 90 deg | 30.0 + j40.0 | 14.30 | 1.200 | 3.170 | 3.939 | 4.986 | 4.816 | -75.2 dBc at 2894 MHz | none | none | 397 |
| ff_cold | 3:1 at 135 deg | 19.2 + j18.1 | 14.89 | 1.335 | 3.122 | 3.911 | 4.916 | 4.638 | -64.7 dBc at 3313 MHz | none | none | 399 |
| ff_cold | 3:1 at 180 deg | 16.7 + j0.0 | 16.26 | 1.374 | 2.158 | 2.994 | 3.914 | 3.689 | -92.8 dBc at 981 MHz (harmonic 82 folded by the 13.5 ps step); -97.1 dBc at 819 MHz | none | none | 427 |
| ff_cold | 3:1 at 225 deg | 19.2 - j18.1 | 16.17 | 1.442 | 2.166 | 3.072 | 3.937 | 3.937 | -92.1 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.2 dBc at 819 MHz | none | none | 424 |
| ff_cold | 3:1 at 270 deg | 30.0 - j40.0 | 13.73 | 1.390 | 2.428 | 3.270 | 4.196 | 4.195 | -92.9 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -96.8 dBc at 1010 MHz | none | none | 424 |
| ff_cold | 3:1 at 315 deg | 69.1 - j65.1 | 12.79 | 1.374 | 2.483 | 3.288 | 4.273 | 4.274 | -92.8 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.6 dBc at 819 MHz | none | none | 424 |
| ff_hot_high | 3:1 at 0 deg | 150.0 + j0.0 | 12.80 | 1.279 | 2.542 | 3.083 | 4.342 | 4.304 | -92.9 dBc at 980 MHz (harmonic 82 folded by the 13.5 ps step); -96.8 dBc at 819 MHz | none | none | 495 |
| ff_hot_high | 3:1 at 45 deg | 69.1 + j65.1 | 13.16 | 1.230 | 3.022 | 3.699 | 4.834 | 4.710 | -75.7 dBc at 3089 MHz | none | none | 511 |
| ff_hot_high | 3:1 at 90 deg | 30.0 + j40.0 | 13.90 | 1.207 | 3.072 | 3.807 | 4.869 | 4.710 | -75.8 dBc at 2941 MHz | none | none | 385 |
| ff_hot_high | 3:1 at 135 deg | 19.2 + j18.1 | 13.96 | 1.325 | 2.964 | 3.718 | 4.739 | 4.481 | -91.8 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -95.8 dBc at 819 MHz | none | none | 473 |
| ff_hot_high | 3:1 at 180 deg | 16.7 + j0.0 | 14.05 | 1.332 | 1.652 | 2.421 | 3.398 | 3.298 | -92.8 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.6 dBc at 819 MHz | none | none | 492 |
| ff_hot_high | 3:1 at 225 deg | 19.2 - j18.1 | 14.22 | 1.416 | 1.820 | 2.672 | 3.573 | 3.569 | -92.7 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -96.8 dBc at 819 MHz | none | none | 456 |
| ff_hot_high | 3:1 at 270 deg | 30.0 - j40.0 | 12.77 | 1.383 | 2.211 | 3.034 | 3.958 | 3.960 | -92.9 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -96.7 dBc at 1010 MHz | none | none | 492 |
| ff_hot_high | 3:1 at 315 deg | 69.1 - j65.1 | 12.62 | 1.389 | 2.424 | 3.180 | 4.207 | 4.207 | -92.4 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.3 dBc at 819 MHz | none | none | 502 |
| tt | 3:1 at 0 deg | 150.0 + j0.0 | 12.57 | 1.284 | 2.502 | 3.046 | 4.258 | 4.186 | -77.9 dBc at 3020 MHz | none | none | 485 |
| tt | 3:1 at 45 deg | 69.1 + j65.1 | 12.97 | 1.236 | 3.107 | 3.656 | 4.888 | 4.717 | -71.0 dBc at 2695 MHz (harmonic 78 folded by the 13.5 ps step); -73.4 dBc at 2897 MHz | none | none | 473 |
| tt | 3:1 at 90 deg | 30.0 + j40.0 | 13.95 | 1.202 | 3.330 | 4.079 | 5.103 | 4.889 | -70.2 dBc at 2994 MHz | hv gate | hv gate | 419 |
| tt | 3:1 at 135 deg | 19.2 + j18.1 | 14.31 | 1.266 | 3.367 | 4.127 | 5.124 | 4.812 | -66.2 dBc at 2821 MHz (harmonic 84 folded by the 13.5 ps step); -66.2 dBc at 2939 MHz | hv gate | hv gate | 451 |
| tt | 3:1 at 180 deg | 16.7 + j0.0 | 13.69 | 1.168 | 1.537 | 2.421 | 3.210 | 3.075 | -92.7 dBc at 840 MHz (harmonic 80 folded by the 13.5 ps step); -96.7 dBc at 819 MHz | none | none | 429 |
| tt | 3:1 at 225 deg | 19.2 - j18.1 | 13.79 | 1.183 | 1.597 | 2.539 | 3.295 | 3.294 | -92.8 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -96.7 dBc at 819 MHz | none | none | 433 |
| tt | 3:1 at 270 deg | 30.0 - j40.0 | 13.83 | 1.309 | 2.218 | 3.166 | 3.936 | 3.946 | -92.8 dBc at 990 MHz (harmonic 82 folded by the 13.5 ps step); -96.8 dBc at 1010 MHz | none | none | 457 |
| tt | 3:1 at 315 deg | 69.1 - j65.1 | 13.09 | 1.299 | 2.270 | 3.213 | 3.990 | 3.995 | -92.8 dBc at 850 MHz (harmonic 80 folded by the 13.5 ps step); -96.5 dBc at 819 MHz | none | none | 468 |

## Lower levels

| Corner | Load | Level (dBm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | Drain peak (V) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 50 ohm | -6 | 16.43 | 1.257 | 2.450 | 3.037 | 4.241 | 4.208 |
| ff_cold | 50 ohm | -3 | 17.02 | 1.346 | 2.530 | 3.119 | 4.334 | 4.300 |
| ff_cold | 3:1 at 0 deg | -6 | 13.40 | 1.447 | 2.904 | 3.435 | 4.741 | 4.659 |
| ff_cold | 3:1 at 0 deg | -3 | 13.35 | 1.386 | 2.882 | 3.438 | 4.721 | 4.640 |
| ff_cold | 3:1 at 45 deg | -6 | 13.64 | 1.256 | 3.378 | 4.073 | 5.224 | 5.065 |
| ff_cold | 3:1 at 45 deg | -3 | 13.51 | 1.236 | 3.247 | 3.951 | 5.088 | 4.941 |
| ff_cold | 3:1 at 90 deg | -6 | 14.67 | 1.262 | 3.408 | 4.165 | 5.239 | 5.047 |
| ff_cold | 3:1 at 90 deg | -3 | 14.50 | 1.231 | 3.278 | 4.042 | 5.103 | 4.924 |
| ff_cold | 3:1 at 135 deg | -6 | 14.70 | 1.317 | 3.049 | 3.837 | 4.834 | 4.563 |
| ff_cold | 3:1 at 135 deg | -3 | 15.22 | 1.356 | 3.273 | 4.053 | 5.077 | 4.782 |
| ff_cold | 3:1 at 180 deg | -6 | 14.05 | 1.200 | 1.583 | 2.205 | 3.329 | 3.256 |
| ff_cold | 3:1 at 180 deg | -3 | 15.72 | 1.332 | 1.884 | 2.630 | 3.653 | 3.534 |
| ff_cold | 3:1 at 225 deg | -6 | 14.27 | 1.277 | 1.850 | 2.710 | 3.585 | 3.586 |
| ff_cold | 3:1 at 225 deg | -3 | 15.74 | 1.368 | 2.109 | 2.998 | 3.861 | 3.862 |
| ff_cold | 3:1 at 270 deg | -6 | 14.54 | 1.432 | 2.567 | 3.423 | 4.343 | 4.349 |
| ff_cold | 3:1 at 270 deg | -3 | 14.52 | 1.424 | 2.584 | 3.440 | 4.361 | 4.367 |
| ff_cold | 3:1 at 315 deg | -6 | 13.75 | 1.399 | 2.636 | 3.489 | 4.423 | 4.424 |
| ff_cold | 3:1 at 315 deg | -3 | 13.53 | 1.386 | 2.602 | 3.443 | 4.392 | 4.393 |
| ff_hot_high | 3:1 at 0 deg | -6 | 13.00 | 1.369 | 2.646 | 3.168 | 4.452 | 4.399 |
| ff_hot_high | 3:1 at 0 deg | -3 | 12.96 | 1.344 | 2.627 | 3.155 | 4.436 | 4.384 |
| ff_hot_high | 3:1 at 45 deg | -6 | 13.35 | 1.261 | 3.166 | 3.820 | 4.986 | 4.848 |
| ff_hot_high | 3:1 at 45 deg | -3 | 13.29 | 1.251 | 3.112 | 3.778 | 4.933 | 4.801 |
| ff_hot_high | 3:1 at 90 deg | -6 | 14.01 | 1.207 | 3.135 | 3.865 | 4.932 | 4.766 |
| ff_hot_high | 3:1 at 90 deg | -3 | 14.17 | 1.241 | 3.231 | 3.957 | 5.041 | 4.862 |
| ff_hot_high | 3:1 at 135 deg | -6 | 12.69 | 1.196 | 2.340 | 3.126 | 4.079 | 3.893 |
| ff_hot_high | 3:1 at 135 deg | -3 | 14.10 | 1.326 | 3.054 | 3.802 | 4.831 | 4.564 |
| ff_hot_high | 3:1 at 180 deg | -6 | 12.04 | 1.182 | 1.330 | 1.953 | 3.049 | 3.002 |
| ff_hot_high | 3:1 at 180 deg | -3 | 13.47 | 1.277 | 1.522 | 2.160 | 3.258 | 3.185 |
| ff_hot_high | 3:1 at 225 deg | -6 | 12.34 | 1.234 | 1.547 | 2.376 | 3.271 | 3.272 |
| ff_hot_high | 3:1 at 225 deg | -3 | 13.70 | 1.342 | 1.729 | 2.577 | 3.474 | 3.472 |
| ff_hot_high | 3:1 at 270 deg | -6 | 13.25 | 1.404 | 2.277 | 3.108 | 4.027 | 4.032 |
| ff_hot_high | 3:1 at 270 deg | -3 | 13.50 | 1.418 | 2.336 | 3.166 | 4.090 | 4.096 |
| ff_hot_high | 3:1 at 315 deg | -6 | 12.97 | 1.394 | 2.462 | 3.254 | 4.251 | 4.255 |
| ff_hot_high | 3:1 at 315 deg | -3 | 12.78 | 1.391 | 2.441 | 3.220 | 4.228 | 4.231 |
| tt | 3:1 at 0 deg | -6 | 12.39 | 1.199 | 2.410 | 3.006 | 4.154 | 4.094 |
| tt | 3:1 at 0 deg | -3 | 12.53 | 1.270 | 2.488 | 3.050 | 4.242 | 4.173 |
| tt | 3:1 at 45 deg | -6 | 12.78 | 1.141 | 2.950 | 3.637 | 4.711 | 4.565 |
| tt | 3:1 at 45 deg | -3 | 12.92 | 1.197 | 3.062 | 3.664 | 4.836 | 4.674 |
| tt | 3:1 at 90 deg | -6 | 13.63 | 1.109 | 3.016 | 3.801 | 4.764 | 4.587 |
| tt | 3:1 at 90 deg | -3 | 14.01 | 1.211 | 3.383 | 4.118 | 5.156 | 4.938 |
| tt | 3:1 at 135 deg | -6 | 12.77 | 1.107 | 2.435 | 3.268 | 4.139 | 3.923 |
| tt | 3:1 at 135 deg | -3 | 13.94 | 1.207 | 3.061 | 3.853 | 4.799 | 4.518 |
| tt | 3:1 at 180 deg | -6 | 12.12 | 0.996 | 1.288 | 1.923 | 2.883 | 2.828 |
| tt | 3:1 at 180 deg | -3 | 13.28 | 1.100 | 1.376 | 2.204 | 3.064 | 2.985 |
| tt | 3:1 at 225 deg | -6 | 12.34 | 1.110 | 1.412 | 2.318 | 3.079 | 3.083 |
| tt | 3:1 at 225 deg | -3 | 13.42 | 1.160 | 1.555 | 2.485 | 3.234 | 3.238 |
| tt | 3:1 at 270 deg | -6 | 13.02 | 1.260 | 2.098 | 3.005 | 3.793 | 3.798 |
| tt | 3:1 at 270 deg | -3 | 13.64 | 1.295 | 2.199 | 3.132 | 3.904 | 3.913 |
| tt | 3:1 at 315 deg | -6 | 12.75 | 1.247 | 2.231 | 3.133 | 3.943 | 3.947 |
| tt | 3:1 at 315 deg | -3 | 13.00 | 1.281 | 2.267 | 3.197 | 3.985 | 3.988 |

## Settling

Each figure of the measured window minus the same figure of the 10 cycles before it. At 0 dBm the measured window holds 91 cycles against the early window's 10, so a peak that varies from cycle to cycle also reads higher there.

| Corner | Load | Level (dBm) | Pout (dB) | lv (V) | hv gate (V) | hv drain-source (V) |
|---|---|---|---|---|---|---|
| ff_cold | 50 ohm | -6 | +0.005 | +0.000 | +0.001 | -0.000 |
| ff_cold | 50 ohm | -3 | +0.001 | +0.000 | -0.000 | -0.000 |
| ff_cold | 50 ohm | 0 | +0.000 | +0.000 | +0.000 | +0.000 |
| ff_cold | 3:1 at 0 deg | -6 | -0.001 | -0.004 | +0.001 | +0.003 |
| ff_cold | 3:1 at 0 deg | -3 | -0.010 | -0.006 | -0.010 | -0.009 |
| ff_cold | 3:1 at 0 deg | 0 | -0.016 | -0.002 | -0.003 | -0.001 |
| ff_cold | 3:1 at 45 deg | -6 | -0.019 | -0.003 | -0.020 | -0.017 |
| ff_cold | 3:1 at 45 deg | -3 | -0.010 | -0.002 | -0.011 | -0.010 |
| ff_cold | 3:1 at 45 deg | 0 | -0.015 | -0.001 | -0.003 | -0.002 |
| ff_cold | 3:1 at 90 deg | -6 | -0.023 | -0.004 | -0.025 | -0.024 |
| ff_cold | 3:1 at 90 deg | -3 | -0.014 | -0.002 | -0.012 | -0.012 |
| ff_cold | 3:1 at 90 deg | 0 | -0.012 | -0.001 | -0.001 | -0.001 |
| ff_cold | 3:1 at 135 deg | -6 | +0.012 | +0.001 | +0.003 | +0.002 |
| ff_cold | 3:1 at 135 deg | -3 | -0.024 | -0.002 | -0.012 | -0.012 |
| ff_cold | 3:1 at 135 deg | 0 | -0.011 | -0.000 | -0.001 | -0.001 |
| ff_cold | 3:1 at 180 deg | -6 | +0.011 | +0.000 | +0.000 | +0.000 |
| ff_cold | 3:1 at 180 deg | -3 | +0.003 | +0.001 | +0.001 | +0.004 |
| ff_cold | 3:1 at 180 deg | 0 | +0.000 | +0.000 | +0.001 | +0.000 |
| ff_cold | 3:1 at 225 deg | -6 | +0.010 | -0.000 | +0.001 | +0.004 |
| ff_cold | 3:1 at 225 deg | -3 | +0.002 | +0.000 | +0.001 | +0.000 |
| ff_cold | 3:1 at 225 deg | 0 | +0.000 | +0.000 | +0.001 | +0.001 |
| ff_cold | 3:1 at 270 deg | -6 | +0.001 | +0.000 | -0.001 | -0.003 |
| ff_cold | 3:1 at 270 deg | -3 | -0.050 | -0.003 | -0.010 | -0.013 |
| ff_cold | 3:1 at 270 deg | 0 | -0.058 | -0.001 | -0.005 | -0.006 |
| ff_cold | 3:1 at 315 deg | -6 | -0.018 | -0.010 | -0.001 | -0.002 |
| ff_cold | 3:1 at 315 deg | -3 | -0.044 | -0.000 | -0.008 | -0.010 |
| ff_cold | 3:1 at 315 deg | 0 | -0.073 | -0.001 | -0.002 | -0.002 |
| ff_hot_high | 3:1 at 0 deg | -6 | -0.009 | -0.007 | -0.002 | -0.002 |
| ff_hot_high | 3:1 at 0 deg | -3 | -0.012 | -0.007 | -0.004 | -0.005 |
| ff_hot_high | 3:1 at 0 deg | 0 | -0.020 | -0.002 | -0.004 | -0.002 |
| ff_hot_high | 3:1 at 45 deg | -6 | -0.013 | -0.003 | -0.011 | -0.009 |
| ff_hot_high | 3:1 at 45 deg | -3 | -0.012 | -0.002 | -0.010 | -0.008 |
| ff_hot_high | 3:1 at 45 deg | 0 | -0.017 | -0.001 | -0.002 | -0.001 |
| ff_hot_high | 3:1 at 90 deg | -6 | +0.004 | +0.000 | +0.001 | +0.001 |
| ff_hot_high | 3:1 at 90 deg | -3 | -0.018 | -0.002 | -0.012 | -0.012 |
| ff_hot_high | 3:1 at 90 deg | 0 | -0.021 | -0.001 | -0.003 | -0.002 |
| ff_hot_high | 3:1 at 135 deg | -6 | +0.008 | +0.000 | -0.002 | +0.002 |
| ff_hot_high | 3:1 at 135 deg | -3 | +0.001 | -0.000 | -0.004 | -0.003 |
| ff_hot_high | 3:1 at 135 deg | 0 | -0.017 | -0.000 | -0.005 | -0.005 |
| ff_hot_high | 3:1 at 180 deg | -6 | +0.007 | +0.000 | +0.001 | +0.001 |
| ff_hot_high | 3:1 at 180 deg | -3 | +0.002 | +0.000 | +0.000 | +0.000 |
| ff_hot_high | 3:1 at 180 deg | 0 | +0.000 | +0.000 | +0.000 | +0.002 |
| ff_hot_high | 3:1 at 225 deg | -6 | +0.007 | +0.000 | +0.001 | +0.000 |
| ff_hot_high | 3:1 at 225 deg | -3 | +0.002 | +0.000 | +0.000 | -0.000 |
| ff_hot_high | 3:1 at 225 deg | 0 | +0.000 | +0.000 | +0.000 | +0.002 |
| ff_hot_high | 3:1 at 270 deg | -6 | -0.005 | +0.000 | -0.001 | +0.002 |
| ff_hot_high | 3:1 at 270 deg | -3 | -0.043 | -0.002 | -0.007 | -0.017 |
| ff_hot_high | 3:1 at 270 deg | 0 | -0.097 | -0.002 | -0.005 | -0.002 |
| ff_hot_high | 3:1 at 315 deg | -6 | -0.048 | -0.001 | -0.005 | -0.013 |
| ff_hot_high | 3:1 at 315 deg | -3 | -0.042 | -0.001 | -0.004 | -0.004 |
| ff_hot_high | 3:1 at 315 deg | 0 | -0.016 | -0.000 | -0.000 | -0.002 |
| tt | 3:1 at 0 deg | -6 | +0.002 | +0.000 | +0.001 | +0.001 |
| tt | 3:1 at 0 deg | -3 | +0.000 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 0 deg | 0 | +0.000 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 45 deg | -6 | +0.002 | +0.001 | +0.001 | +0.001 |
| tt | 3:1 at 45 deg | -3 | +0.000 | +0.000 | -0.001 | +0.000 |
| tt | 3:1 at 45 deg | 0 | +0.000 | -0.000 | +0.007 | +0.011 |
| tt | 3:1 at 90 deg | -6 | +0.005 | +0.001 | +0.002 | +0.002 |
| tt | 3:1 at 90 deg | -3 | +0.001 | +0.001 | +0.001 | -0.000 |
| tt | 3:1 at 90 deg | 0 | -0.018 | -0.001 | -0.004 | -0.004 |
| tt | 3:1 at 135 deg | -6 | +0.015 | +0.000 | +0.005 | +0.007 |
| tt | 3:1 at 135 deg | -3 | +0.004 | +0.000 | +0.001 | +0.001 |
| tt | 3:1 at 135 deg | 0 | -0.019 | -0.001 | -0.007 | -0.006 |
| tt | 3:1 at 180 deg | -6 | +0.014 | +0.001 | +0.001 | +0.002 |
| tt | 3:1 at 180 deg | -3 | +0.003 | -0.000 | -0.001 | +0.000 |
| tt | 3:1 at 180 deg | 0 | +0.000 | +0.000 | +0.001 | +0.002 |
| tt | 3:1 at 225 deg | -6 | +0.014 | +0.001 | +0.003 | +0.000 |
| tt | 3:1 at 225 deg | -3 | +0.003 | +0.001 | -0.000 | -0.000 |
| tt | 3:1 at 225 deg | 0 | +0.000 | +0.000 | +0.000 | +0.000 |
| tt | 3:1 at 270 deg | -6 | +0.010 | +0.000 | +0.003 | +0.003 |
| tt | 3:1 at 270 deg | -3 | +0.002 | -0.000 | +0.002 | +0.003 |
| tt | 3:1 at 270 deg | 0 | +0.000 | +0.001 | +0.001 | +0.002 |
| tt | 3:1 at 315 deg | -6 | +0.004 | +0.000 | +0.002 | +0.000 |
| tt | 3:1 at 315 deg | -3 | +0.001 | +0.000 | +0.000 | +0.002 |
| tt | 3:1 at 315 deg | 0 | +0.000 | +0.000 | +0.000 | +0.000 |

Cases run: 25 of 25 measured, ngspice CPU 186 min in all.
