# Sign-off figures before and after the segmented benches

Before: commit 1d80815, where `rf` ran its sweep and its h2 run one after the other and `function` its ramp and its enable edge in one run. `signoff sim signoff/ikastack.toml rf function model --corner CORNER` ran each corner in a checkout of 1d80815 on this machine, and `signoff sim signoff/ikastack.toml rf --corner ff_cold --at temp=85` the hot run of `lv_stress_hot` and `pae_hot`. After: `.ci/run` in a fresh clone of 6c57263 with an empty HOME, where `rf` runs two segments of its sweep at once and reads h2 from the sweep, and `function` runs its two parts at once. The benches are the same from 6c57263 to the commit of this record; later commits changed only documents and records. Both sides simulate the extracted pa_core with the driver, the bias and the protection as schematics.

The table below is written by `python3 doc/compare_values.py --figures rf,function,model BEFORE AFTER` from the logs of the two sets of runs (kept in build/, not in git). It holds every figure that the after runs print, at every corner. The tolerances are those of the second release's budget work: output power and gain 0.05 dB, PAE 0.2 points, lv stress 0.02 V, hv stress 0.05 V and h2 0.5 dB; a blank tolerance is a figure without one.

What moved:
- h2 moved by up to 0.46 dB, inside its 0.5 dB. The sweep reads it at 27 ps, where its own run at 1d80815 took 13.5 ps; `runs/time_step_rf_ff_cold.md` gives 0.42 dB between those steps at ff_cold.
- P1dB moved by 0.012 dB at most, PAE by 0.0014 points, the stresses by 0.0001 V and AM/PM by 0.008 deg: the second segment's first level starts from the operating point and lasts 0.15 us longer.
- `function.pout_early_dbm` moved by up to 0.032 dB. It is the settling check, not a row: its window now ends 0.25 us before the measured one, and before it ended 0.5 us before it, in an enabled run of 1.35 us against 1.15 us now. The measured `pout_dbm` moved by 0.001 dB at most.
- The model's figures did not move: its bench did not change.

Every planted fault was still caught in the after run (faults: 3 of 3 for `ikastack`, 1 of 1 for `pa_core`).

| Row | Where | Before | After | Change | Tolerance | Within |
|---|---|---|---|---|---|---|
| function.idd_disabled_ua | ff_cold | 0.02802 | 0.02802 | -3e-08 |  |  |
| function.idd_disabled_ua | ss_cold | 0.004132 | 0.004132 | +0 |  |  |
| function.idd_disabled_ua | ss_hot | 0.01859 | 0.01859 | -4e-08 |  |  |
| function.idd_disabled_ua | tt | 0.02409 | 0.02409 | +0 |  |  |
| function.idd_enabled_ma | ff_cold | 40.36 | 40.35 | -0.0134 |  |  |
| function.idd_enabled_ma | ss_cold | 31.2 | 31.18 | -0.0195 |  |  |
| function.idd_enabled_ma | ss_hot | 26.37 | 26.35 | -0.0165 |  |  |
| function.idd_enabled_ma | tt | 33.9 | 33.88 | -0.0192 |  |  |
| function.lv_disabled_max_v | ff_cold | 0.1785 | 0.1785 | +1e-07 | 0.02 | yes |
| function.lv_disabled_max_v | ss_cold | 0.1072 | 0.1072 | -3e-07 | 0.02 | yes |
| function.lv_disabled_max_v | ss_hot | 0.07795 | 0.07795 | -4e-08 | 0.02 | yes |
| function.lv_disabled_max_v | tt | 0.1261 | 0.1261 | +0 | 0.02 | yes |
| function.pout_dbm | ff_cold | 16.72 | 16.72 | -0.000207 | 0.05 | yes |
| function.pout_dbm | ss_cold | 14.6 | 14.6 | +0.000202 | 0.05 | yes |
| function.pout_dbm | ss_hot | 13.11 | 13.11 | -0.000155 | 0.05 | yes |
| function.pout_dbm | tt | 15.31 | 15.31 | +0.00103 | 0.05 | yes |
| function.pout_early_dbm | ff_cold | 16.72 | 16.72 | +0.000537 | 0.05 | yes |
| function.pout_early_dbm | ss_cold | 14.58 | 14.59 | +0.0111 | 0.05 | yes |
| function.pout_early_dbm | ss_hot | 13.05 | 13.08 | +0.0316 | 0.05 | yes |
| function.pout_early_dbm | tt | 15.3 | 15.31 | +0.00514 | 0.05 | yes |
| function.turn_on_us | ff_cold | 0.3716 | 0.3716 | +3.01e-07 |  |  |
| function.turn_on_us | ss_cold | 0.5792 | 0.5792 | +2.73e-08 |  |  |
| function.turn_on_us | ss_hot | 0.6557 | 0.6557 | +2.95e-07 |  |  |
| function.turn_on_us | tt | 0.5137 | 0.5137 | -2.02e-07 |  |  |
| model.imd3_dbc | ff_cold | -39.48 | -39.48 | +0 |  |  |
| model.imd3_dbc | ss_cold | -42.52 | -42.52 | +0 |  |  |
| model.imd3_dbc | ss_hot | -42.77 | -42.77 | +0 |  |  |
| model.imd3_dbc | tt | -41.26 | -41.26 | +0 |  |  |
| model.model_ampm_deg | ff_cold | 4.991 | 4.991 | +0 |  |  |
| model.model_ampm_deg | ss_cold | 3.161 | 3.161 | +0 |  |  |
| model.model_ampm_deg | ss_hot | 2.848 | 2.848 | +0 |  |  |
| model.model_ampm_deg | tt | 4.013 | 4.013 | +0 |  |  |
| model.model_gain_ss_db | ff_cold | 22.99 | 22.99 | +0 | 0.05 | yes |
| model.model_gain_ss_db | ss_cold | 22.97 | 22.97 | +0 | 0.05 | yes |
| model.model_gain_ss_db | ss_hot | 21.84 | 21.84 | +0 | 0.05 | yes |
| model.model_gain_ss_db | tt | 22.43 | 22.43 | +0 | 0.05 | yes |
| model.model_p1db_dbm | ff_cold | 16.62 | 16.62 | +0 | 0.05 | yes |
| model.model_p1db_dbm | ss_cold | 13.7 | 13.7 | +0 | 0.05 | yes |
| model.model_p1db_dbm | ss_hot | 11.44 | 11.44 | +0 | 0.05 | yes |
| model.model_p1db_dbm | tt | 14.8 | 14.8 | +0 | 0.05 | yes |
| model.model_pae_pct | ff_cold | 21.99 | 21.99 | +0 | 0.2 | yes |
| model.model_pae_pct | ss_cold | 29.14 | 29.14 | +0 | 0.2 | yes |
| model.model_pae_pct | ss_hot | 28.05 | 28.05 | +0 | 0.2 | yes |
| model.model_pae_pct | tt | 24.82 | 24.82 | +0 | 0.2 | yes |
| model.model_two_tone_pin_dbm | ff_cold | -19.24 | -19.24 | +0 | 0.05 | yes |
| model.model_two_tone_pin_dbm | ss_cold | -18.97 | -18.97 | +0 | 0.05 | yes |
| model.model_two_tone_pin_dbm | ss_hot | -17.72 | -17.72 | +0 | 0.05 | yes |
| model.model_two_tone_pin_dbm | tt | -18.61 | -18.61 | +0 | 0.05 | yes |
| model.model_two_tone_pout_dbm | ff_cold | 4 | 4 | +0 | 0.05 | yes |
| model.model_two_tone_pout_dbm | ss_cold | 4 | 4 | +0 | 0.05 | yes |
| model.model_two_tone_pout_dbm | ss_hot | 4 | 4 | +0 | 0.05 | yes |
| model.model_two_tone_pout_dbm | tt | 4 | 4 | +0 | 0.05 | yes |
| model.p1db_error_db | ff_cold | 0.01341 | 0.01341 | +0 | 0.05 | yes |
| model.p1db_error_db | ss_cold | 0.1047 | 0.1047 | +0 | 0.05 | yes |
| model.p1db_error_db | ss_hot | 0.07472 | 0.07472 | +0 | 0.05 | yes |
| model.p1db_error_db | tt | 0.08377 | 0.08377 | +0 | 0.05 | yes |
| model.transistor_gain_ss_db | ff_cold | 22.99 | 22.99 | +0 | 0.05 | yes |
| model.transistor_gain_ss_db | ss_cold | 22.97 | 22.97 | +0 | 0.05 | yes |
| model.transistor_gain_ss_db | ss_hot | 21.84 | 21.84 | +0 | 0.05 | yes |
| model.transistor_gain_ss_db | tt | 22.43 | 22.43 | +0 | 0.05 | yes |
| model.transistor_p1db_dbm | ff_cold | 16.63 | 16.63 | +0 | 0.05 | yes |
| model.transistor_p1db_dbm | ss_cold | 13.81 | 13.81 | +0 | 0.05 | yes |
| model.transistor_p1db_dbm | ss_hot | 11.51 | 11.51 | +0 | 0.05 | yes |
| model.transistor_p1db_dbm | tt | 14.89 | 14.89 | +0 | 0.05 | yes |
| model.transistor_pae_pct | ff_cold | 22.1 | 22.1 | +0 | 0.2 | yes |
| model.transistor_pae_pct | ss_cold | 29.1 | 29.1 | +0 | 0.2 | yes |
| model.transistor_pae_pct | ss_hot | 27.84 | 27.84 | +0 | 0.2 | yes |
| model.transistor_pae_pct | tt | 24.76 | 24.76 | +0 | 0.2 | yes |
| model.trim_code | ff_cold | 6 | 6 | +0 |  |  |
| model.trim_code | ss_cold | 18 | 18 | +0 |  |  |
| model.trim_code | ss_hot | 18 | 18 | +0 |  |  |
| model.trim_code | tt | 12 | 12 | +0 |  |  |
| rf.ampm_deg | ff_cold | 3.799 | 3.791 | -0.0079 |  |  |
| rf.ampm_deg | ff_cold_temp_85 | 3.565 | 3.566 | +0.00161 |  |  |
| rf.ampm_deg | ss_cold | 2.015 | 2.014 | -0.0003 |  |  |
| rf.ampm_deg | ss_hot | 2.018 | 2.017 | -0.00137 |  |  |
| rf.ampm_deg | tt | 2.913 | 2.914 | +0.0012 |  |  |
| rf.gain_ss_db | ff_cold | 23.16 | 23.16 | +0.0003 | 0.05 | yes |
| rf.gain_ss_db | ff_cold_temp_85 | 22.29 | 22.29 | -0.0004 | 0.05 | yes |
| rf.gain_ss_db | ss_cold | 22.97 | 22.97 | -0.001 | 0.05 | yes |
| rf.gain_ss_db | ss_hot | 21.81 | 21.81 | -0.0004 | 0.05 | yes |
| rf.gain_ss_db | tt | 22.55 | 22.55 | -0.0006 | 0.05 | yes |
| rf.h2_dbc | ff_cold | -32.92 | -32.48 | +0.436 | 0.5 | yes |
| rf.h2_dbc | ff_cold_temp_85 | -32.59 | -32.17 | +0.417 | 0.5 | yes |
| rf.h2_dbc | ss_cold | -33.14 | -32.79 | +0.342 | 0.5 | yes |
| rf.h2_dbc | ss_hot | -32.74 | -32.47 | +0.27 | 0.5 | yes |
| rf.h2_dbc | tt | -32.87 | -32.41 | +0.462 | 0.5 | yes |
| rf.hv_drain_vmax_v | ff_cold | 4.36 | 4.36 | -6e-05 | 0.05 | yes |
| rf.hv_drain_vmax_v | ff_cold_temp_85 | 4.192 | 4.192 | -1e-05 | 0.05 | yes |
| rf.hv_drain_vmax_v | ss_cold | 3.457 | 3.457 | -6e-05 | 0.05 | yes |
| rf.hv_drain_vmax_v | ss_hot | 3.268 | 3.268 | -2e-05 | 0.05 | yes |
| rf.hv_drain_vmax_v | tt | 3.843 | 3.843 | +3e-05 | 0.05 | yes |
| rf.hv_gate_vmax_v | ff_cold | 2.552 | 2.552 | +0 | 0.05 | yes |
| rf.hv_gate_vmax_v | ff_cold_temp_85 | 2.411 | 2.411 | -1e-05 | 0.05 | yes |
| rf.hv_gate_vmax_v | ss_cold | 1.788 | 1.788 | -2e-05 | 0.05 | yes |
| rf.hv_gate_vmax_v | ss_hot | 1.627 | 1.627 | -1e-05 | 0.05 | yes |
| rf.hv_gate_vmax_v | tt | 2.121 | 2.121 | +0 | 0.05 | yes |
| rf.lv_vmax_v | ff_cold | 1.381 | 1.381 | -7e-05 | 0.02 | yes |
| rf.lv_vmax_v | ff_cold_temp_85 | 1.397 | 1.397 | -1e-05 | 0.02 | yes |
| rf.lv_vmax_v | ss_cold | 1.288 | 1.288 | +1e-05 | 0.02 | yes |
| rf.lv_vmax_v | ss_hot | 1.23 | 1.23 | -2e-05 | 0.02 | yes |
| rf.lv_vmax_v | tt | 1.268 | 1.268 | -6e-05 | 0.02 | yes |
| rf.p1db_dbm | ff_cold | 16.57 | 16.57 | +0.0081 | 0.05 | yes |
| rf.p1db_dbm | ff_cold_temp_85 | 15.33 | 15.34 | +0.0099 | 0.05 | yes |
| rf.p1db_dbm | ss_cold | 13.81 | 13.81 | +0.0061 | 0.05 | yes |
| rf.p1db_dbm | ss_hot | 11.57 | 11.57 | +0.0003 | 0.05 | yes |
| rf.p1db_dbm | tt | 14.83 | 14.84 | +0.0124 | 0.05 | yes |
| rf.pae_pct | ff_cold | 21.91 | 21.91 | +0.0014 | 0.2 | yes |
| rf.pae_pct | ff_cold_temp_85 | 20.64 | 20.64 | +0.0005 | 0.2 | yes |
| rf.pae_pct | ss_cold | 28.95 | 28.95 | +0.0008 | 0.2 | yes |
| rf.pae_pct | ss_hot | 27.84 | 27.84 | -0.0013 | 0.2 | yes |
| rf.pae_pct | tt | 24.69 | 24.69 | +0.0007 | 0.2 | yes |
| rf.pout_max_dbm | ff_cold | 17.18 | 17.18 | -0.0013 | 0.05 | yes |
| rf.pout_max_dbm | ff_cold_temp_85 | 16.28 | 16.28 | -0.0013 | 0.05 | yes |
| rf.pout_max_dbm | ss_cold | 14.88 | 14.88 | -0.0015 | 0.05 | yes |
| rf.pout_max_dbm | ss_hot | 13.6 | 13.59 | -0.0014 | 0.05 | yes |
| rf.pout_max_dbm | tt | 15.74 | 15.74 | -0.0009 | 0.05 | yes |
