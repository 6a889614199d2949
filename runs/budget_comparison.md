# Sign-off figures before and after the budget changes

Before: the `rf` bench at 759d875 (the commit of the first release's last CI run, whose circuits equal those of 09a9305), run again here from the decks that `signoff sim` wrote at each corner; the `function` and `model` benches at 759d875 at tt by `signoff sim`; every other figure from the README table of the CI run at 09a9305, which gives three significant figures. After: `.ci/run` in a clean clone at 56689fd. Both simulate the extracted pa_core with the driver and the bias as schematics. The table is written by `python3 doc/compare_values.py BEFORE AFTER` from the two value files (kept in build/, not in git); the per-sample rows of `iq_trim` and the rows of `startup` are left out below and given in words.

| Row | Where | Before | After | Change | Tolerance | Within |
|---|---|---|---|---|---|---|
| am_pm | ff_cold | 3.906 | 3.979 | +0.0723 |  |  |
| am_pm | ss_cold | 2.314 | 2.159 | -0.155 |  |  |
| am_pm | ss_hot | 2.161 | 2.13 | -0.0309 |  |  |
| am_pm | tt | 2.998 | 3.091 | +0.0931 |  |  |
| disabled_current | ff_cold | 0.0271 | 0.02714 | +3.68e-05 |  |  |
| disabled_current | ss_cold | 0.00328 | 0.003284 | +4.16e-06 |  |  |
| disabled_current | ss_hot | 0.0172 | 0.0172 | +3.07e-06 |  |  |
| disabled_current | tt | 0.02302 | 0.02302 | -2.2e-06 |  |  |
| feed_headroom | ss_cold | 0.486 | 0.4944 | +0.0084 |  |  |
| feed_headroom | tt | 0.673 | 0.681 | +0.00801 |  |  |
| function | ff_cold | 16.7 | 16.77 | +0.0691 | 0.05 | no |
| function | ss_cold | 14.5 | 14.65 | +0.149 | 0.05 | no |
| function | ss_hot | 13.1 | 13.23 | +0.125 | 0.05 | no |
| function | tt | 15.27 | 15.39 | +0.124 | 0.05 | no |
| function_tt | tt | 15.27 | 15.39 | +0.124 | 0.05 | no |
| gain | ff_cold | 23 | 23.01 | +0.0118 |  |  |
| gain | ss_cold | 23 | 22.95 | -0.0461 |  |  |
| gain | ss_hot | 21.8 | 21.82 | +0.0199 |  |  |
| gain | tt | 22.5 | 22.46 | -0.0446 |  |  |
| h2 | ff_cold | -26.66 | -32.92 | -6.27 |  |  |
| h2 | ss_cold | -26.75 | -33.13 | -6.38 |  |  |
| h2 | ss_hot | -26.38 | -32.76 | -6.38 |  |  |
| h2 | tt | -26.51 | -32.87 | -6.36 |  |  |
| imd3 | ff_cold | -38.5 | -39.24 | -0.739 |  |  |
| imd3 | ss_cold | -42.3 | -42.48 | -0.184 |  |  |
| imd3 | ss_hot | -42.2 | -43.24 | -1.04 |  |  |
| imd3 | tt | -39.97 | -40.95 | -0.986 |  |  |
| imd3_tt | tt | -39.97 | -40.95 | -0.986 |  |  |
| lv_disabled | ff_cold | 0.182 | 0.1824 | +0.000428 | 0.02 | yes |
| lv_disabled | ss_cold | 0.109 | 0.1094 | +0.000364 | 0.02 | yes |
| lv_disabled | ss_hot | 0.0796 | 0.07959 | -1e-05 | 0.02 | yes |
| lv_disabled | tt | 0.1289 | 0.1289 | -3e-06 | 0.02 | yes |
| lv_stress | ff_cold | 1.397 | 1.399 | +0.002 | 0.02 | yes |
| lv_stress | ss_cold | 1.207 | 1.211 | +0.00427 | 0.02 | yes |
| lv_stress | ss_hot | 1.108 | 1.113 | +0.00513 | 0.02 | yes |
| lv_stress | tt | 1.177 | 1.179 | +0.00201 | 0.02 | yes |
| lv_stress_hot | ff_cold temp=85 | 1.412 | 1.42 | +0.00721 | 0.02 | yes |
| model_p1db | ff_cold | 0.00708 | 0.01169 | +0.00461 |  |  |
| model_p1db | ss_cold | 0.0216 | 0.1024 | +0.0808 |  |  |
| model_p1db | ss_hot | 0.0305 | 0.02492 | -0.00558 |  |  |
| model_p1db | tt | 0.02256 | 0.07631 | +0.0538 |  |  |
| p1db | ff_cold | 16.55 | 16.61 | +0.0577 | 0.05 | no |
| p1db | ss_cold | 13.84 | 13.89 | +0.0555 | 0.05 | no |
| p1db | ss_hot | 11.74 | 11.77 | +0.0321 | 0.05 | yes |
| p1db | tt | 14.88 | 14.94 | +0.0579 | 0.05 | no |
| pae | ff_cold | 21.9 | 21.92 | +0.0194 | 0.2 | yes |
| pae | ss_cold | 28.87 | 28.97 | +0.107 | 0.2 | yes |
| pae | ss_hot | 27.81 | 27.84 | +0.0317 | 0.2 | yes |
| pae | tt | 24.65 | 24.69 | +0.0362 | 0.2 | yes |
| pae_hot | ff_cold temp=85 | 20.64 | 20.62 | -0.0236 | 0.2 | yes |
| quiescent_power | tt | 23.3 | 23.28 | -0.0233 |  |  |
| s11 | ff_cold | -28.3 | -28.28 | +0.0163 |  |  |
| s11 | ss_cold | -19.7 | -19.67 | +0.0276 |  |  |
| s11 | ss_hot | -19.1 | -19.09 | +0.00517 |  |  |
| s11 | tt | -26.6 | -26.61 | -0.0126 |  |  |
| stability | ff_cold | 1.38 | 1.382 | +0.00155 | 0.02 | yes |
| stability | ss_cold | 1.66 | 1.66 | +0.000307 | 0.02 | yes |
| stability | ss_hot | 1.67 | 1.674 | +0.00385 | 0.02 | yes |
| stability | tt | 1.59 | 1.594 | +0.00361 | 0.02 | yes |
| stack_current | ss_cold | 104 | 104.1 | +0.0862 |  |  |

`iq_trim`, worst sample at tt, ss_hot, ss_cold and ff_cold: before 0.679, 1.65, 3.27 and 3.73%; after 0.678, 1.646, 3.270 and 3.735%, with the same codes (`runs/trim_cost.md` compares every reading at tt and ss_cold). `startup` reads 1 in all eight runs before and after.

## Moves past the tolerance

- `p1db` rose by 0.056 to 0.058 dB at tt, ss_cold and ff_cold. Gear's rule at 27 ps read the output about 0.05 dB low (`doc/design_notes.md`, "Output power and second harmonic under-resolved at 27 ps"); the trapezoidal rule moves it by under 0.02 dB when its step is halved (`runs/time_step_rf_ff_cold.md`). The monotone cubic between steps adds about 0.02 dB against straight lines on the 1 dB sweep (tt).
- `function` and `function_tt` rose by 0.07 to 0.15 dB. Gear's rule at 50 ps read the output 0.12 dB low at tt; at 36 ps the trapezoidal rule moves it by 0.004 dB when halved (`runs/time_step_function_tt.md`).

## Other moves

- `h2` fell by 6.3 dB at every corner: it is now read at 13.5 ps in a run of its own at the 10 dBm output point, where Gear's rule at 27 ps read it 6 dB high. It still misses the stretch limit of -35 dBc (-32.8 to -33.1 dBc).
- `imd3` fell by 0.2 to 1.0 dB and `model_p1db` rose to at most 0.10 dB (ss_cold): the model's tables now hold seven levels, 3 to 15 dB apart, against fifteen, and come from the trapezoidal rule.
- `feed_headroom` rose by 0.008 V: the `headroom` sweep steps 10 mV instead of 5 mV.
- `am_pm` moved by up to 0.16 degree: the sweep reads the phase at seven levels and at P1dB on the cubic.
