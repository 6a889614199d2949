# ikastack

ikastack is a 915 MHz class-AB power amplifier hard macro for IHP SG13G2. It delivers 10 dBm or more into 50 ohm with no output transformer, from one 1.8 to 2.2 V supply, and its output-stage quiescent current is trimmed in production through a five-bit word on pins.

A resistive-feedback cascode driver sets the 50 ohm input match and about half of the gain. A stacked output stage, an sg13_lv common-source device under an sg13_hv common-gate device, drives a 50 ohm loadline directly. A replica of the output stack at 1/50, with its own cascode on the output cascode's gate and fed from a temperature-flat reference through a 5-bit binary-weighted current DAC, sets the output gate bias. The cascode gates come from an rppd string fed by a copy of the same reference, so that the output lv drain keeps its voltage over supply, temperature and process. The output-stage drain is its own pin, fed through an external choke.

```
 VDD pad                                         VDDPA supply
    |                                                 |
  RLOAD                                         choke (off die)
    |                                                 |
RFIN --+--Cin--+-- driver (lv CS + hv CG) --Cc--+-- output stack (lv CS + hv CG) --+-- VDDPA pad
       |       |        |                       |        |                        |     |
     Rshunt    +--Rf-Cf-+                    Rgate     VCASO (bypass to VSSPA)   Cout  H2 trap (off die)
                        |                       |        |                        |
EN --> enable --> flat reference --> IREF --> 5-bit DAC --> cascoded replica     RFOUT pad
       |          constant-gm reference --> IDRV --> driver gate replica
       |          flat copy --> rppd string over an hv diode --> VCASO, VCASD
TRIM[4:0] ------------------------------------^
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm RF input, AC-coupled on chip |
| RFOUT | output | 50 ohm RF output, AC-coupled on chip from the drain (40 pF) |
| VDDPA | supply and RF | output-stage drain, fed through the external choke; no on-die bypass |
| VDD | supply | 1.8 to 2.2 V for the driver, bias and DAC, with 50 pF on-die bypass |
| VSS | ground | driver and bias ground, three pads |
| VSSPA | ground | output stage, replica and trim DAC ground, four pads, joined to VSS on the board |
| EN | input | high enables the amplifier, CMOS levels referred to VDD |
| TRIM0 to TRIM4 | input | quiescent-current trim code, TRIM0 is the LSB, CMOS levels referred to VDD |

With EN low every bias current is off, and the output gate and both cascode gates are pulled to VSS.

## Application circuit

You mount the die with 1 nH bond wires on every pad: three on VSS, four on VSSPA, one on each other pin. The ground pads run VSS three times, then VSSPA four times, and the benches couple each pair of neighbouring ground wires with k of 0.4. The choke (15 nH, Q 30) feeds VDDPA from the supply, and a series L-C trap (9 nH with 0.76 pF, Q 30) on the board side of the VDDPA wire shorts the second harmonic. The benches model exactly this circuit in `bench/pa_application.spice`.

## Results

Each figure below comes from the `signoff run signoff/ikastack.toml` of `.ci/run` in a clean clone at commit 9f06319, which simulated the extracted pa_core with the driver and the bias as schematics. The figure in parentheses is the same row on the schematic of all three cells, from `signoff sim signoff/ikastack.toml function sp rf idle trim startup headroom --schematic` at the same design (run `build/s_full2`, not kept). On the schematic the `startup` run at tt and -20 C stopped with a time-step error in the bench's ramped copy, so that row has no schematic figures. Each cell is the worst value at that corner, over the ten mismatch samples of `iq_trim` and the two temperatures of `startup`. The `lv_stress_hot` and `pae_hot` figures are taken at ff and 2.2 V, but at 85 C. The table is written by `python3 doc/results_table.py --values VALUES --schematic VALUES` from the two runs' `values.csv`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Met | Source |
|---|---|---|---|---|---|---|---|
| function_tt | at least 10 dBm | 15.3 (15.3) |  |  |  | yes | extracted pa_core |
| function | at least 10 dBm | 15.3 (15.3) | 13.1 (13.1) | 14.5 (14.6) | 16.7 (16.7) | yes | extracted pa_core |
| p1db | at least 10 dBm | 14.9 (14.9) | 11.7 (11.7) | 13.8 (13.8) | 16.6 (16.5) | yes | extracted pa_core |
| pae | at least 20 % | 24.7 (24.5) | 27.8 (27.6) | 28.9 (28.7) | 21.9 (21.7) | yes | extracted pa_core |
| gain | at least 18 dB | 22.5 (22.7) | 21.8 (22.1) | 23 (23.2) | 23 (23.2) | yes | extracted pa_core |
| s11 | at most -10 dB | -26.6 (-27.8) | -19.1 (-20) | -19.7 (-20.5) | -28.3 (-26.3) | yes | extracted pa_core |
| stability | at least 1 | 1.59 (1.88) | 1.67 (2.1) | 1.66 (1.81) | 1.38 (1.77) | yes | extracted pa_core |
| lv_stress | at most 1.5 V | 1.18 (1.18) | 1.11 (1.11) | 1.21 (1.21) | 1.4 (1.41) | yes | extracted pa_core |
| iq_trim | at most 6 % | 0.679 (1.19) | 1.65 (2.1) | 3.27 (3.14) | 3.73 (3.83) | yes | extracted pa_core |
| quiescent_power | at most 40 mW | 23.3 (23.3) |  |  |  | yes | extracted pa_core |
| startup | at least 0.95 | 1 | 1 | 1 | 1 | yes | extracted pa_core |
| imd3 | at most -30 dBc |  |  |  |  | not built | none |
| model_p1db | at most 0.5 dB |  |  |  |  | not built | none |
| h2 | at most -35 dBc | -26.5 (-27) | -26.4 (-26.9) | -26.8 (-27.3) | -26.7 (-27.1) | stretch, missed | extracted pa_core |
| am_pm | at most 3 deg | 3 (3.34) | 2.16 (2.41) | 2.31 (2.51) | 3.91 (4.18) | stretch, missed | extracted pa_core |
| feed_headroom | at least 0.3 V | 0.673 (0.673) |  | 0.486 (0.486) |  | yes | extracted pa_core |
| stack_current | at least 45 mA |  |  | 104 (104) |  | yes | extracted pa_core |
| disabled_current | at most 1 uA | 0.023 (0.0203) | 0.0172 (0.0136) | 0.00328 (0.00118) | 0.0271 (0.0254) | yes | extracted pa_core |
| lv_disabled | at most 1.5 V | 0.129 (0.0231) | 0.0796 (0.0194) | 0.109 (0.0561) | 0.182 (0.0275) | yes | extracted pa_core |
| lv_stress_hot | at most 1.5 V |  |  |  | 1.41 (1.4) | yes | extracted pa_core |
| pae_hot | at least 20 % |  |  |  | 20.6 (20.5) | yes | extracted pa_core |

The stretch rows `h2` and `am_pm` gate nothing. The envelope model and its rows `imd3` and `model_p1db` are not built yet. In the CI run the largest sg13_hv gate-oxide voltage was 2.53 V and the largest hv drain voltage 4.36 V, both at ff_cold, against the 3.3 V and 5.3 V of the SG13G2 process specification (section 2.4). The turn-on time was at most 0.72 us (ss_cold). `lv_disabled` reads higher on the extracted core than on the schematic; its cause was not looked into, and it stays far under its limit.

## Layout

The core cell `pa_core` (output stack, replica and trim DAC) is drawn by one klayout.db script with the kit's PCells:

    make layout                  # writes build/gds/pa_core.gds
    signoff run signoff/pa_core.toml
    python3 doc/layout_plot.py   # doc/pa_core_layout.png

`make layout` runs `layout/pa_core.py` with `$(PYTHON_EXE)`, which defaults to `python3` and needs the `klayout` Python module. The script reads every device size from `ip/pa_core.spice` by instance name, and it stops, naming them, when the schematic holds a device that it does not place.

![pa_core layout](doc/pa_core_layout.png)

The cell is 290 by 202 um. The output stack is at the top: the lv array (two shorted dummy fingers at each end, halves of 24 and 26 fingers, and the replica finger between them) lies between two cascode rows, each one PCell of 50 fingers whose gate strap is cut into five devices, each fed through its own 35 ohm rsil stopper from a Metal2 VCASO bar. The two 58 um VCASO bypass pieces and the replica bypass sit at the top left on the VSSPA column, and the drain snubber (0.2 pF and 95 ohm, DRAIN to VSSPA) left of them, its capacitor on a TopMetal2 bus from the drain strips. The DAC is below: two rows of unit sources in common centroid, with the diode, the base source and the two level-shift sources split over both rows and a dummy at each end, then the switch row, each switch in its own well, then the logic.

The drain and VSSPA carry the 40 mA peak on TopMetal1 and TopMetal2, sized by the maximum current densities of the SG13G2 process specification (section 2.15). A shared MID strip of the lv array carries 1.6 mA at the peak, half through each end, so its Metal2 ends beyond the active are 0.45 um wide (0.9 mA).

`signoff/pa_core.toml` judges the core alone. The last `signoff run signoff/pa_core.toml` ended SIGNOFF PASS with these results:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no error |
| LVS, netgen | match |
| Extracted wiring capacitance | 2095 fF |
| Area | 58,535 um2 |
| stack_current, extracted, 0.8 V drain, lv gate at 1.2 V | 103.3 mA at ss_cold (at least 45 mA) |
| Planted fault `tests/faults/replica_drain_to_mid.patch` | caught by LVS |

The rows of `signoff/ikastack.toml` simulate the extracted core (its `[[cell]]` entry gives the layout), with the driver and the bias as schematics. The extraction simulates each cascode finger on its own, with the model's gate resistance on each, and adds 231 fF from DRAIN to MID, so the extracted core first read Rollett K of 0.02 at ff_cold. The drain snubber brought K to 1.38 or more; `doc/design_notes.md` gives the trials. signoff's reports say "on the schematic" for these rows, because two of the three cells are schematics. The extracted core has 277 transistors against 45 in its schematic, and one `rf` run on it takes about 1050 s of ngspice analysis time against about 290 s on the schematic.

## Trim

The production trim measures the VDDPA current with RF off at codes 8 and 24, at 27 C and 2.0 V, interpolates linearly to the 7.0 mA target, rounds and clamps the code, sets it and measures again. The code is then held, so the `iq_trim` figures show the drift of a shipped part at each corner's own temperature and supply. Run it on the transistors with `make trim`, which trims ten mismatch samples at every corner and prints the spread before and after trim and the worst part of each corner, or with `make trim CORNER=ss_cold` for one corner. The DAC gives 0.63 to 1.51 of the nominal replica current over codes 0 to 31, 2.9% a code. `bench/trim_drift.spice` (`make sim BENCH=trim_drift CORNER=ss_cold`) splits the drift of a held code between IREF, the DAC and the replica-to-stack ratio. Readings within 1% of each other stop the procedure with an error, because the DAC would not be steering the current.

Every RF bench runs the same search in ngspice (`bench/trim_search.spice`) before it measures, so its figures are those of a trimmed part.

## Turn-on and settling

After the EN edge the output settles within 0.2 dB in under 1 us (the `function` bench prints this as turn_on_us at every corner). The slowest bias node, the cascode gate string, settles with 90 ns, and after a step of input power the gate bias settles with under 40 ns. `runs/settling.md` records the checks that the measured windows of `function` and `rf` start after the bias has settled.

## Crossings

`make crossings` runs the shortest bench of each block (`startup` for the bias, `headroom` for the core, `sp` for the driver) and the whole-circuit `function` bench at the crossings of the specification's ranges: ff at 85 C and 1.8 V, ff at 85 C and 2.2 V, ss at -20 C and 2.2 V, and the passives against the transistors (wcs with ff, bcs with ss). Its corners are in `bench/crossings.toml`, and it records each crossing under `runs/crossings`, failures too. The recorded crossings ran on the schematic, before the drawn core joined the sign-off; they have not been run on the extracted core. The row `pae_hot` keeps the crossing with the least PAE (ff, 2.2 V and 85 C) in the sign-off.

## Sign-off

The project needs the command `signoff` on the machine; it judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off. What is not met yet is listed, with its reason and best figure, in `signoff/pending`.

You set up a fresh machine and run the whole job (tests and sign-off) with:

    bash .ci/run

In a clean clone at commit e21d984 it took 23 minutes on 8 cores, most of it the `rf` and `function` runs on the extracted core, whose ngspice analysis times it prints.

You run the unit tests alone with:

    bash .ci/install && make test

`make sim BENCH=rf CORNER=ss_hot` runs one bench at one corner while you design.

## Files

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: `pa_driver`, `pa_bias`, `pa_core` (output stack, replica and trim DAC), `pa_top`, and the application parts `pa_choke` and `pa_trap` |
| `bench/` | ngspice benches, the application circuit, the rf sweep's measurement script and the crossings configuration |
| `trim/` | the production trim procedure |
| `signoff/` | the sign-off configurations (`ikastack.toml` for the amplifier, `pa_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | unit tests of the trim procedure and of the rf measurement, with their cases, and the planted faults under `tests/faults` |
| `layout/` | the script that draws the core cell `pa_core` |
| `doc/` | the design review, the design notes, the results table's script and the layout picture with its script |
| `runs/` | recorded runs outside CI: the settling checks and the crossings |
