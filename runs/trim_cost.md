# Trim bench cost

These runs show that the shorter transient of each `trim` reading (commit bf7b171: the settle check's two 0.2 us windows read from 0 to 0.4 us of the transient from the operating point, in place of 1.1 to 1.5 us) leaves every reading, code and figure as it was, and what it saves. Every figure comes from the extracted pa_core, with the driver and the bias as schematics.

## What was run

- Before, at commit 759d875: `make layout`, then `/usr/bin/time -v signoff sim signoff/ikastack.toml trim --corner tt -j 2`, and the same with `--corner ss_cold`.
- After, at commit bf7b171: the same two commands.
- CPU a sample: every ngspice deck that those four runs wrote was run again by hand, two at a time, with signoff's own start-up file, and `/usr/bin/time` gave each run's user CPU, loading included. The logs before the change print no analysis time, which is why the decks were run again. The machine was shared with other work, so single runs vary; tt sample 8 and ss_cold samples 1, 4 and 9 hold readings whose operating point takes long (a slow gmin stepping at tt; at ss_cold, gmin and source stepping fail and a transient operating point follows), and those readings still took 7 to 13 s each after the change.
- Not run: the corners ss_hot and ff_cold, a full `signoff run`, and `make trim TARGET=model`, whose code did not change.

| Corner | signoff sim user CPU before | after | ngspice CPU a reading before, mean (least) | after, mean (least) |
|---|---|---|---|---|
| tt, 39 readings | 199.0 s | 80.7 s | 4.70 s (3.26 s) | 2.15 s (1.58 s) |
| ss_cold, 50 readings | 271.6 s | 160.0 s | 4.74 s (3.28 s) | 2.73 s (1.49 s) |

At tt the corner's conditions are the trim conditions, so the held code's reading is the trim reading, and a sample has three or four readings; at ss_cold it has five.

## Settling from the operating point

Before the change, a probe run at each corner (one mismatch sample, codes 0, 13 and 31, the 1.5 us transient of the reading at a 2 ns step) read the VDDPA current at every time point. It stayed at its operating-point value to the seven printed digits in eleven of the twelve runs. At ss_cold, code 0, it moved between 3.791382 and 3.791841 mA against 3.791573 mA at the end, within 0.01%, and within 0.002% from 2.5 ns on. After the change, the last window and the one before agreed within 0.00002% in every reading of both corners, against the 1% tolerance.

## tt

| Sample | Code before | Code after | iq_error_pct before | iq_error_pct after | untrimmed_error_pct before | untrimmed_error_pct after | Largest reading difference | ngspice CPU before, s | ngspice CPU after, s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 12 | 12 | 0.641729 | 0.641729 | 2.15093 | 2.15093 | 0% | 16.2 | 7.6 |
| 2 | 11 | 11 | 0.495643 | 0.495643 | 6.27141 | 6.27141 | 0% | 16.4 | 7.8 |
| 3 | 14 | 14 | 0.460757 | 0.460757 | 3.21469 | 3.21469 | 0% | 15.6 | 7.6 |
| 4 | 11 | 11 | 0.0994857 | 0.0994857 | 5.78094 | 5.78094 | 0% | 17.1 | 8.8 |
| 5 | 10 | 10 | 0.395257 | 0.395257 | 8.70447 | 8.70447 | 0% | 18.7 | 7.9 |
| 6 | 11 | 11 | 0.6614 | 0.6614 | 6.55733 | 6.55733 | 0% | 16.1 | 9.1 |
| 7 | 12 | 12 | 0.422957 | 0.422957 | 2.42051 | 2.42051 | 0% | 16.1 | 7.4 |
| 8 | 13 | 13 | 0.389643 | 0.389643 | 0.389643 | 0.389643 | 0% | 33.6 | 12.6 |
| 9 | 12 | 12 | 0.212743 | 0.212743 | 3.13064 | 3.13064 | 0% | 14.3 | 6.7 |
| 10 | 9 | 9 | 0.678986 | 0.678986 | 11.8044 | 11.8044 | 0% | 19.1 | 8.4 |
| all ten | | | | | | | | 183.3 | 83.9 |

Readings of `tt` in mA, the same before and after to every printed digit (corner: at the corner's own conditions; trim: at 27 C and 2.0 V):

| Sample | Readings |
|---|---|
| 1 | corner code 13 7.150565, trim code 8 6.170689, trim code 24 9.303182, trim code 12 6.955079 |
| 2 | corner code 13 7.438999, trim code 8 6.421731, trim code 24 9.679990, trim code 11 7.034695 |
| 3 | corner code 13 6.774972, trim code 8 5.819281, trim code 24 8.907767, trim code 14 6.967747 |
| 4 | corner code 13 7.404666, trim code 8 6.371246, trim code 24 9.672756, trim code 11 6.993036 |
| 5 | corner code 13 7.609313, trim code 8 6.549667, trim code 24 9.927333, trim code 10 6.972332 |
| 6 | corner code 13 7.459013, trim code 8 6.417881, trim code 24 9.771865, trim code 11 7.046298 |
| 7 | corner code 13 7.169436, trim code 8 6.168717, trim code 24 9.366188, trim code 12 6.970393 |
| 8 | corner code 13 7.027275, trim code 8 6.033664, trim code 24 9.208984 |
| 9 | corner code 13 7.219145, trim code 8 6.203245, trim code 24 9.466520, trim code 12 7.014892 |
| 10 | corner code 13 7.826308, trim code 8 6.733319, trim code 24 10.238940, trim code 9 6.952471 |

## ss_cold

| Sample | Code before | Code after | iq_error_pct before | iq_error_pct after | untrimmed_error_pct before | untrimmed_error_pct after | Largest reading difference | ngspice CPU before, s | ngspice CPU after, s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 18 | 18 | 3.27017 | 3.27017 | 15.0114 | 15.0114 | 0% | 32.7 | 22.4 |
| 2 | 17 | 17 | 1.17677 | 1.17677 | 11.0349 | 11.0349 | 0% | 17.3 | 8.5 |
| 3 | 21 | 21 | 1.47633 | 1.47633 | 19.9249 | 19.9249 | 0% | 19.4 | 9.2 |
| 4 | 17 | 17 | 1.63174 | 1.63174 | 11.654 | 11.654 | 0% | 26.5 | 18.0 |
| 5 | 16 | 16 | 0.962614 | 0.962614 | 8.643 | 8.643 | 0% | 20.1 | 9.6 |
| 6 | 17 | 17 | 0.546143 | 0.546143 | 10.7932 | 10.7932 | 0% | 19.6 | 9.9 |
| 7 | 18 | 18 | 2.77291 | 2.77291 | 14.6636 | 14.6636 | 0% | 20.2 | 10.5 |
| 8 | 19 | 19 | 2.15151 | 2.15151 | 16.4481 | 16.4481 | 0% | 25.8 | 12.7 |
| 9 | 18 | 18 | 1.95171 | 1.95171 | 14.2433 | 14.2433 | 0% | 34.6 | 25.5 |
| 10 | 15 | 15 | 0.754414 | 0.754414 | 6.01314 | 6.01314 | 0% | 20.9 | 10.4 |
| all ten | | | | | | | | 237.2 | 136.7 |

Readings of `ss_cold` in mA, the same before and after to every printed digit (corner: at the corner's own conditions; trim: at 27 C and 2.0 V):

| Sample | Readings |
|---|---|
| 1 | corner code 13 5.949205, trim code 8 5.263687, trim code 24 7.930960, trim code 18 6.938442, corner code 18 6.771088 |
| 2 | corner code 13 6.227554, trim code 8 5.489888, trim code 24 8.272647, trim code 17 7.063207, corner code 17 6.917626 |
| 3 | corner code 13 5.605254, trim code 8 4.931083, trim code 24 7.566882, trim code 21 7.067633, corner code 21 6.896657 |
| 4 | corner code 13 6.184219, trim code 8 5.405994, trim code 24 8.235127, trim code 17 7.004494, corner code 17 6.885778 |
| 5 | corner code 13 6.394990, trim code 8 5.593100, trim code 24 8.484042, trim code 16 7.046739, corner code 16 6.932617 |
| 6 | corner code 13 6.244479, trim code 8 5.463682, trim code 24 8.331511, trim code 17 7.081386, corner code 17 6.961770 |
| 7 | corner code 13 5.973545, trim code 8 5.254657, trim code 24 7.983330, trim code 18 6.959516, corner code 18 6.805896 |
| 8 | corner code 13 5.848635, trim code 8 5.125186, trim code 24 7.838456, trim code 19 6.995235, corner code 19 6.849394 |
| 9 | corner code 13 6.002972, trim code 8 5.271789, trim code 24 8.056192, trim code 18 7.015411, corner code 18 6.863380 |
| 10 | corner code 13 6.579080, trim code 8 5.736904, trim code 24 8.740233, trim code 15 7.047363, corner code 15 6.947191 |
