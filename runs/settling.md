# Bias settling

These runs show that the measured windows of `function` and `rf` start after the bias has settled. Every figure comes from the schematic, with the design at commit ca82c8d (the cascode split, the 1 kohm driver feed and the 10 pF VCASO bypass).

## Function window read 0.5 us earlier

`signoff sim signoff/ikastack.toml function --corner tt,ss_hot`. The row reads the output from 5.3 to 5.5 us, 1.8 us after the enable edge, and the bench reads the same window from 4.8 to 5.0 us as pout_early_dbm.

| Corner | pout_dbm, 5.3 to 5.5 us | pout_early_dbm, 4.8 to 5.0 us | Difference | turn_on_us |
|---|---|---|---|---|
| tt | 15.0525 | 15.0526 | 0.0001 dB | 0.56 |
| ss_hot | 12.9638 | 12.9638 | under 0.0001 dB | 0.70 |

## RF sweep with its steps doubled

`signoff sim signoff/ikastack.toml rf --corner ss_hot` with 0.2 us steps, then the deck that it wrote run again by hand in ngspice with `step_time=0.4u`, and `bench/rf_measure.py` on its sweep file.

| Step | p1db_dbm | pae_pct | lv_vmax_v | Analysis time |
|---|---|---|---|---|
| 0.2 us | 11.225 | 27.55 | 1.1088 | 200 s |
| 0.4 us | 11.212 | 27.53 | 1.1089 | 398 s |

P1dB moves by 0.013 dB.

## Time constants

A probe deck made from the `function` deck at tt (enable at 0.5 us, -5 dBm, then 0 dBm at 2.5 us), read in windows of ten cycles, gave these time constants. The probe deck is not kept.

| Node | Event | Time constant |
|---|---|---|
| driver gate | 5 dB power step | 24 ns |
| output gate | 5 dB power step | 36 ns |
| VCASO and VCASD | enable edge | 90 ns |

VCASO moves by under 1 mV between -5 and 0 dBm, so the power steps do not wait for it.

## Function window after the bench was split

The `function` bench now runs the supply ramp on its own and starts a second run from the disabled state, with the enable edge at 0.1 us. The row reads 1.9 to 2.1 us and the early window 1.4 to 1.6 us, the same 1.8 us and 1.3 us after the enable edge as before. `signoff sim signoff/ikastack.toml function --schematic --corner tt` and `--corner ss_hot`, schematic, with the drain snubber:

| Corner | pout_dbm, 1.9 to 2.1 us | pout_early_dbm, 1.4 to 1.6 us | Difference | turn_on_us |
|---|---|---|---|---|
| tt | 15.316 | 15.316 | under 0.001 dB | 0.557 |
| ss_hot | 13.145 | 13.145 | under 0.001 dB | 0.689 |
