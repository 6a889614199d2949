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

Each figure below comes from the `signoff run signoff/ikastack.toml` of `.ci/run` in a clean clone at commit 09a9305, which simulated the extracted pa_core with the driver and the bias as schematics. Each cell is the worst value at that corner, over the ten mismatch samples of `iq_trim` and the two temperatures of `startup`. The `lv_stress_hot` and `pae_hot` figures are taken at ff and 2.2 V, but at 85 C. The rows `imd3`, `imd3_tt` and `model_p1db` come from the envelope model, with tables that the same run made from the transistors at each corner. The table is written by `python3 doc/results_table.py --values VALUES` from the run's `values.csv`, and `doc/datasheet.md` gives the same run as least, typical and greatest values, with the plots.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Met | Source |
|---|---|---|---|---|---|---|---|
| function_tt | at least 10 dBm | 15.3 |  |  |  | yes | extracted pa_core |
| function | at least 10 dBm | 15.3 | 13.1 | 14.5 | 16.7 | yes | extracted pa_core |
| p1db | at least 10 dBm | 14.9 | 11.7 | 13.8 | 16.6 | yes | extracted pa_core |
| pae | at least 20 % | 24.7 | 27.8 | 28.9 | 21.9 | yes | extracted pa_core |
| gain | at least 18 dB | 22.5 | 21.8 | 23 | 23 | yes | extracted pa_core |
| s11 | at most -10 dB | -26.6 | -19.1 | -19.7 | -28.3 | yes | extracted pa_core |
| stability | at least 1 | 1.59 | 1.67 | 1.66 | 1.38 | yes | extracted pa_core |
| lv_stress | at most 1.5 V | 1.18 | 1.11 | 1.21 | 1.4 | yes | extracted pa_core |
| iq_trim | at most 6 % | 0.679 | 1.65 | 3.27 | 3.73 | yes | extracted pa_core |
| quiescent_power | at most 40 mW | 23.3 |  |  |  | yes | extracted pa_core |
| startup | at least 0.95 | 1 | 1 | 1 | 1 | yes | extracted pa_core |
| imd3 | at most -30 dBc | -40 | -42.2 | -42.3 | -38.5 | yes | model, tables from extracted pa_core |
| model_p1db | at most 0.5 dB | 0.0226 | 0.0305 | 0.0216 | 0.00708 | yes | model, tables from extracted pa_core |
| h2 | at most -35 dBc | -26.5 | -26.4 | -26.8 | -26.7 | stretch, missed | extracted pa_core |
| am_pm | at most 3 deg | 3 | 2.16 | 2.31 | 3.91 | stretch, missed | extracted pa_core |
| feed_headroom | at least 0.3 V | 0.673 |  | 0.486 |  | yes | extracted pa_core |
| stack_current | at least 45 mA |  |  | 104 |  | yes | extracted pa_core |
| disabled_current | at most 1 uA | 0.023 | 0.0172 | 0.00328 | 0.0271 | yes | extracted pa_core |
| lv_disabled | at most 1.5 V | 0.129 | 0.0796 | 0.109 | 0.182 | yes | extracted pa_core |
| lv_stress_hot | at most 1.5 V |  |  |  | 1.41 | yes | extracted pa_core |
| pae_hot | at least 20 % |  |  |  | 20.6 | yes | extracted pa_core |
| imd3_tt | at most -30 dBc | -40 |  |  |  | yes | model, tables from extracted pa_core |

The stretch rows `h2` and `am_pm` gate nothing. The circuits have not changed since the schematic comparison of the previous README (commit 9f06319), which is not repeated here. `lv_disabled` reads higher on the extracted core than on the schematic, because the 231 fF of wiring from DRAIN to MID lifts the floating output lv drain as VDDPA ramps with EN low (`doc/design_notes.md`); it stays far under its limit.

## Envelope model

`model/pa_envelope.sv` is a real-number SystemVerilog model: the complex input envelope goes through the driver's and the output stage's AM/AM and AM/PM tables, the quiescent currents follow the trim code, EN gates everything, VDDPA is an input and both supply currents are outputs. The `model` bench (`python3 -m model.bench`, a command bench of `signoff/ikastack.toml`) simulates the transistors at each corner (a power sweep read at the output gate and the output at the code that the trim search sets, as three ngspice runs at once, and beside them the quiescent currents at all 32 codes with RF off), writes the tables into its run folder, runs the same testbench in Icarus Verilog and Verilator, fails when they disagree, and prints `p1db_error_db` and `imd3_dbc`. `make two_tone` runs a transistor two-tone transient at tt beside the model's IMD3 and records both in `runs/two_tone.md`. `doc/datasheet.md` describes the model's ports and tables.

The planted fault `tests/faults/iref_sink_quarter.patch` draws the IREF sink at a quarter of its width, so the trim DAC runs out of range and the model's IMD3 at tt rises to -25.9 dBc; the row `imd3_tt`, which holds the typical corner alone so that the fault reruns one model run rather than four, catches it.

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

The production trim measures the VDDPA current with RF off at codes 8 and 24, at 27 C and 2.0 V, interpolates linearly to the 7.0 mA target, rounds and clamps the code, sets it and measures again. The code is then held, so the `iq_trim` figures show the drift of a shipped part at each corner's own temperature and supply. Run it on the transistors with `make trim`, which trims ten mismatch samples at every corner and prints the spread before and after trim and the worst part of each corner, or with `make trim CORNER=ss_cold` for one corner. `make trim TARGET=model` runs the same procedure on the envelope model, from quiescent-current tables that it simulates for each part with the `model` bench's block simulation; `runs/trim_model.txt` holds its output. The DAC gives 0.63 to 1.51 of the nominal replica current over codes 0 to 31, 2.9% a code. `bench/trim_drift.spice` (`make sim BENCH=trim_drift CORNER=ss_cold`) splits the drift of a held code between IREF, the DAC and the replica-to-stack ratio. Readings within 1% of each other stop the procedure with an error, because the DAC would not be steering the current.

Every RF bench runs the same search in ngspice (`bench/trim_search.spice`) before it measures, so its figures are those of a trimmed part.

## Turn-on and settling

After the EN edge the output settles within 0.2 dB in under 1 us (the `function` bench prints this as turn_on_us at every corner). The slowest bias node, the cascode gate string, settles with 90 ns, and after a step of input power the gate bias settles with under 40 ns. `runs/settling.md` records the checks that the measured windows of `function` and `rf` start after the bias has settled.

## Crossings

`make crossings` runs the shortest bench of each block (`startup` for the bias, `headroom` for the core, `sp` for the driver) and the whole-circuit `function` bench at the crossings of the specification's ranges: ff at 85 C and 1.8 V, ff at 85 C and 2.2 V, ss at -20 C and 2.2 V, and the passives against the transistors (wcs with ff, bcs with ss). Its corners are in `bench/crossings.toml`, and it records each crossing under `runs/crossings`, failures too. The recorded crossings ran on the schematic, before the drawn core joined the sign-off; they have not been run on the extracted core. The row `pae_hot` keeps the crossing with the least PAE (ff, 2.2 V and 85 C) in the sign-off.

## Sign-off

The project needs the command `signoff` on the machine; it judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off. What is not met yet is listed, with its reason and best figure, in `signoff/pending`.

You set up a fresh machine and run the whole job (tests and sign-off) with:

    bash .ci/run

In a clean clone at commit 09a9305 it took 35 minutes on 8 cores (197 CPU-minutes), over the 30 minutes that CI aims at. Most of it is the `rf` and `function` runs on the extracted core, whose ngspice analysis times it prints; the `model` bench adds about 60 CPU-minutes over the four corners, and the planted faults take 6 minutes after the rows. `.ci/install` installs pytest, and Icarus Verilog and Verilator from Debian's packages where the machine lacks them; the tests of the model also pass with Debian's Icarus Verilog 12 and Verilator 5.032.

You run the unit tests alone with:

    bash .ci/install && make test

`make sim BENCH=rf CORNER=ss_hot` runs one bench at one corner while you design.

## Files

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: `pa_driver`, `pa_bias`, `pa_core` (output stack, replica and trim DAC), `pa_top`, and the application parts `pa_choke` and `pa_trap` |
| `bench/` | ngspice benches, the application circuit, the measurement scripts of the rf sweep and the two-tone run, and the configurations of the crossings and the two-tone run |
| `model/` | the envelope model and its testbench, and the `model` bench that makes its tables and runs it |
| `trim/` | the production trim procedure, on the transistors or on the model |
| `signoff/` | the sign-off configurations (`ikastack.toml` for the amplifier, `pa_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | unit tests of the trim procedure, the model, the model bench and the rf and two-tone measurements, with their cases, and the planted faults under `tests/faults` |
| `layout/` | the script that draws the core cell `pa_core` |
| `doc/` | the datasheet with its plots and their script (`doc/plots.py`), the design review, the design notes, the results tables' script and the layout picture with its script |
| `runs/` | recorded runs outside CI: the settling checks, the crossings, the two-tone run, the trim on the model and the trim bench's cost |
