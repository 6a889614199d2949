# The protection into 50 ohm

Before: the design without the load protection, a clone of 99d3277 with three edits: `Xprotect` commented out in `ip/pa_top.spice`, the operating-point hint of the protection's FEED node taken out of `bench/pa_hints.spice`, and in `bench/rf.spice` the save of the protection's nodes taken out and its follower's three terminal pairs set to zero, since they name nodes that no longer exist. After: a clone of 99d3277 as committed, whose circuits equal those of the clean CI run at 72b47f6. Both ran `signoff sim signoff/ikastack.toml rf --corner CORNER` at tt, ss_hot, ss_cold and ff_cold on this machine (extracted pa_core with the 0.2 pF drain coupling, driver, bias and protection as schematics); signoff sim also ran each corner but ss_hot at 85 C.

The table below is written by `python3 doc/compare_values.py --figures rf BEFORE AFTER` from the two sets of runs (kept in build/, not in git). Into 50 ohm the protection must move P1dB, PAE and gain by under 0.1 dB and 0.2 points; the tolerances below are the tighter ones of the run comparison (0.05 dB, 0.2 points, lv 0.02 V, hv 0.05 V). The lv figure with the protection counts its own MID follower, which the design without it lacks.

What moved:
- P1dB moved by 0.011 dB at most, gain by 0.024 dB and PAE by 0.076 points, at every corner and temperature: the protection does not act into 50 ohm up to 0 dBm available.
- `rf.lv_vmax_v` reads up to 0.087 V higher with the protection, because there it also counts the protection's own MID follower, whose pairs the design without it does not have.
- signoff sim ran ss_cold at 85 C as well, which is ss_hot's process, supply and temperature, so those two rows read the same.

| Row | Where | Before | After | Change | Tolerance | Within |
|---|---|---|---|---|---|---|
| rf.ampm_deg | ff_cold | 3.604 | 3.494 | -0.111 |  |  |
| rf.ampm_deg | ff_cold_temp_85 | 3.274 | 3.146 | -0.128 |  |  |
| rf.ampm_deg | ss_cold | 1.927 | 1.844 | -0.0832 |  |  |
| rf.ampm_deg | ss_cold_temp_85 | 1.827 | 1.733 | -0.0933 |  |  |
| rf.ampm_deg | ss_hot | 1.827 | 1.733 | -0.0933 |  |  |
| rf.ampm_deg | ss_hot_temp_85 | 1.827 | 1.733 | -0.0933 |  |  |
| rf.ampm_deg | tt | 2.708 | 2.593 | -0.114 |  |  |
| rf.ampm_deg | tt_temp_85 | 2.587 | 2.499 | -0.0881 |  |  |
| rf.gain_ss_db | ff_cold | 23.14 | 23.13 | -0.0129 | 0.05 | yes |
| rf.gain_ss_db | ff_cold_temp_85 | 22.31 | 22.3 | -0.0124 | 0.05 | yes |
| rf.gain_ss_db | ss_cold | 22.92 | 22.9 | -0.0238 | 0.05 | yes |
| rf.gain_ss_db | ss_cold_temp_85 | 21.79 | 21.76 | -0.0237 | 0.05 | yes |
| rf.gain_ss_db | ss_hot | 21.79 | 21.76 | -0.0237 | 0.05 | yes |
| rf.gain_ss_db | ss_hot_temp_85 | 21.79 | 21.76 | -0.0237 | 0.05 | yes |
| rf.gain_ss_db | tt | 22.53 | 22.51 | -0.0185 | 0.05 | yes |
| rf.gain_ss_db | tt_temp_85 | 21.97 | 21.95 | -0.0182 | 0.05 | yes |
| rf.h2_dbc | ff_cold | -32.37 | -32.38 | -0.0055 | 0.5 | yes |
| rf.h2_dbc | ff_cold_temp_85 | -32.04 | -32.02 | +0.0173 | 0.5 | yes |
| rf.h2_dbc | ss_cold | -32.72 | -32.75 | -0.0346 | 0.5 | yes |
| rf.h2_dbc | ss_cold_temp_85 | -32.42 | -32.41 | +0.0159 | 0.5 | yes |
| rf.h2_dbc | ss_hot | -32.42 | -32.41 | +0.0159 | 0.5 | yes |
| rf.h2_dbc | ss_hot_temp_85 | -32.42 | -32.41 | +0.0159 | 0.5 | yes |
| rf.h2_dbc | tt | -32.34 | -32.32 | +0.0219 | 0.5 | yes |
| rf.h2_dbc | tt_temp_85 | -32.22 | -32.2 | +0.0234 | 0.5 | yes |
| rf.hv_drain_vmax_v | ff_cold | 4.319 | 4.307 | -0.0128 | 0.05 | yes |
| rf.hv_drain_vmax_v | ff_cold_temp_85 | 4.162 | 4.152 | -0.00934 | 0.05 | yes |
| rf.hv_drain_vmax_v | ss_cold | 3.415 | 3.408 | -0.00762 | 0.05 | yes |
| rf.hv_drain_vmax_v | ss_cold_temp_85 | 3.235 | 3.228 | -0.007 | 0.05 | yes |
| rf.hv_drain_vmax_v | ss_hot | 3.235 | 3.228 | -0.007 | 0.05 | yes |
| rf.hv_drain_vmax_v | ss_hot_temp_85 | 3.235 | 3.228 | -0.007 | 0.05 | yes |
| rf.hv_drain_vmax_v | tt | 3.808 | 3.799 | -0.00865 | 0.05 | yes |
| rf.hv_drain_vmax_v | tt_temp_85 | 3.715 | 3.708 | -0.00694 | 0.05 | yes |
| rf.hv_gate_vmax_v | ff_cold | 2.461 | 2.45 | -0.0112 | 0.05 | yes |
| rf.hv_gate_vmax_v | ff_cold_temp_85 | 2.332 | 2.323 | -0.00858 | 0.05 | yes |
| rf.hv_gate_vmax_v | ss_cold | 1.721 | 1.715 | -0.00652 | 0.05 | yes |
| rf.hv_gate_vmax_v | ss_cold_temp_85 | 1.569 | 1.563 | -0.00553 | 0.05 | yes |
| rf.hv_gate_vmax_v | ss_hot | 1.569 | 1.563 | -0.00553 | 0.05 | yes |
| rf.hv_gate_vmax_v | ss_hot_temp_85 | 1.569 | 1.563 | -0.00553 | 0.05 | yes |
| rf.hv_gate_vmax_v | tt | 2.04 | 2.036 | -0.00423 | 0.05 | yes |
| rf.hv_gate_vmax_v | tt_temp_85 | 1.959 | 1.953 | -0.00616 | 0.05 | yes |
| rf.lv_vmax_v | ff_cold | 1.42 | 1.425 | +0.00448 | 0.02 | yes |
| rf.lv_vmax_v | ff_cold_temp_85 | 1.435 | 1.435 | +0.00018 | 0.02 | yes |
| rf.lv_vmax_v | ss_cold | 1.21 | 1.247 | +0.0379 | 0.02 | no |
| rf.lv_vmax_v | ss_cold_temp_85 | 1.11 | 1.197 | +0.0866 | 0.02 | no |
| rf.lv_vmax_v | ss_hot | 1.11 | 1.197 | +0.0866 | 0.02 | no |
| rf.lv_vmax_v | ss_hot_temp_85 | 1.11 | 1.197 | +0.0866 | 0.02 | no |
| rf.lv_vmax_v | tt | 1.181 | 1.237 | +0.0553 | 0.02 | no |
| rf.lv_vmax_v | tt_temp_85 | 1.183 | 1.21 | +0.0273 | 0.02 | no |
| rf.p1db_dbm | ff_cold | 16.57 | 16.57 | -0.0021 | 0.05 | yes |
| rf.p1db_dbm | ff_cold_temp_85 | 15.34 | 15.33 | -0.0042 | 0.05 | yes |
| rf.p1db_dbm | ss_cold | 13.71 | 13.7 | -0.0099 | 0.05 | yes |
| rf.p1db_dbm | ss_cold_temp_85 | 11.47 | 11.46 | -0.0096 | 0.05 | yes |
| rf.p1db_dbm | ss_hot | 11.47 | 11.46 | -0.0096 | 0.05 | yes |
| rf.p1db_dbm | ss_hot_temp_85 | 11.47 | 11.46 | -0.0096 | 0.05 | yes |
| rf.p1db_dbm | tt | 14.84 | 14.84 | -0.0023 | 0.05 | yes |
| rf.p1db_dbm | tt_temp_85 | 13.85 | 13.84 | -0.0105 | 0.05 | yes |
| rf.pae_pct | ff_cold | 21.88 | 21.82 | -0.0569 | 0.2 | yes |
| rf.pae_pct | ff_cold_temp_85 | 20.61 | 20.55 | -0.0502 | 0.2 | yes |
| rf.pae_pct | ss_cold | 28.88 | 28.81 | -0.0755 | 0.2 | yes |
| rf.pae_pct | ss_cold_temp_85 | 27.78 | 27.71 | -0.0636 | 0.2 | yes |
| rf.pae_pct | ss_hot | 27.78 | 27.71 | -0.0636 | 0.2 | yes |
| rf.pae_pct | ss_hot_temp_85 | 27.78 | 27.71 | -0.0636 | 0.2 | yes |
| rf.pae_pct | tt | 24.64 | 24.58 | -0.0576 | 0.2 | yes |
| rf.pae_pct | tt_temp_85 | 23.91 | 23.86 | -0.0532 | 0.2 | yes |
| rf.pout_max_dbm | ff_cold | 17.16 | 17.16 | -0.0027 | 0.05 | yes |
| rf.pout_max_dbm | ff_cold_temp_85 | 16.26 | 16.26 | -0.0003 | 0.05 | yes |
| rf.pout_max_dbm | ss_cold | 14.8 | 14.79 | -0.0024 | 0.05 | yes |
| rf.pout_max_dbm | ss_cold_temp_85 | 13.49 | 13.48 | -0.0127 | 0.05 | yes |
| rf.pout_max_dbm | ss_hot | 13.49 | 13.48 | -0.0127 | 0.05 | yes |
| rf.pout_max_dbm | ss_hot_temp_85 | 13.49 | 13.48 | -0.0127 | 0.05 | yes |
| rf.pout_max_dbm | tt | 15.72 | 15.71 | -0.0084 | 0.05 | yes |
| rf.pout_max_dbm | tt_temp_85 | 15.09 | 15.08 | -0.0103 | 0.05 | yes |
