# ikastack

ikastack is a 915 MHz class-AB power amplifier hard macro for IHP SG13G2. It delivers 10 dBm or more into 50 ohm with no output transformer, from one 1.8 to 2.2 V supply, and its output-stage quiescent current is trimmed in production through a five-bit word on pins.

A resistive-feedback cascode driver sets the 50 ohm input match and about half of the gain. A stacked output stage, an sg13_lv common-source device under an sg13_hv common-gate device, drives a 50 ohm loadline directly. A replica of the output stack at 1/50, with its own cascode on the output cascode's gate and fed from a temperature-flat reference through a 5-bit binary-weighted current DAC, sets the output gate bias. The cascode gates come from an rppd string fed by a copy of the same reference, so that the output lv drain keeps its voltage over supply, temperature and process. A 0.2 pF capacitor from the drain to the output cascode gate lets that gate follow a small share of the drain swing, which lowers the hv drain-source peak into a mismatched load cycle by cycle. The output-stage drain is its own pin, fed through an external choke. A load protection block, `pa_protect`, holds the stack inside its stress limits into a mismatched antenna: it compares the peaks of the output lv drain and of a drain tap, each with a matched follower on a cascode gate, and above either trip it shunts the input through an integrating loop.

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
       |          flat copy --> IPROT --> pa_protect: peaks of MID and of a drain tap against
       |                                  followers on VCASD and VCASO --> integrator --> hv shunt across RFIN
TRIM[4:0] ------------------------------------^
```

## Blocks

| Block | Function | Ports |
|---|---|---|
| `pa_driver` | resistive-feedback cascode driver, 50 ohm input match | IN, OUT, VCASD, IDRV, VDD, VSS |
| `pa_bias` | enable buffer, flat and constant-gm references, cascode gate string, protection bias | EN, ENB, IREF, IDRV, VCASO, VCASD, IPROT, VDD, VSS |
| `pa_core` | output stack with its drain-to-cascode-gate coupling, replica at 1/50 and 5-bit trim DAC; drawn | GATE, DRAIN, VCASO, IREF, ENB, TRIM0 to TRIM4, VDD, VSSPA, MID |
| `pa_protect` | load mismatch protection: peak followers, comparator, loop filter and input shunt | RFIN, MID, DRAIN, VCASO, VCASD, IPROT, ENB, VDD, VSS, VSSPA |
| `pa_top` | the macro: the blocks, the output DC block, the VDD bypass and the pads | the pins below |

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

With EN low every bias current is off, the output gate and both cascode gates are pulled to VSS, and the protection's input shunt is held off.

## Application circuit

You mount the die with 1 nH bond wires on every pad: three on VSS, four on VSSPA, one on each other pin. The ground pads run VSS three times, then VSSPA four times, and the benches couple each pair of neighbouring ground wires with k of 0.4. The choke (15 nH, Q 30) feeds VDDPA from the supply, and a series L-C trap (9 nH with 0.76 pF, Q 30) on the board side of the VDDPA wire shorts the second harmonic. The benches model exactly this circuit in `bench/pa_application.spice`.

## Results

Each figure below comes from `.ci/run` in a clean clone at commit bd9e3b0, whose `signoff run signoff/ikastack.toml` simulated the extracted pa_core with the driver, the bias and the load protection as schematics. Each cell is the worst value at that corner, over the ten mismatch samples of `iq_trim` and the two temperatures of `startup`. The `lv_stress_hot`, `iq_trim_hot` and `pae_hot` figures are taken at ff and 2.2 V, but at 85 C. The rows `imd3`, `imd3_tt` and `model_p1db` come from the envelope model, with tables that the same run made from the transistors at each corner. The table is written by `python3 doc/results_table.py --values VALUES` from the run's `values.csv`, and `doc/datasheet.md` gives the same run as least, typical and greatest values.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Met | Source |
|---|---|---|---|---|---|---|---|
| function_tt | at least 10 dBm | 15.3 |  |  |  | yes | extracted pa_core |
| function | at least 10 dBm | 15.3 | 13 | 14.5 | 16.7 | yes | extracted pa_core |
| p1db | at least 10 dBm | 14.8 | 11.4 | 13.7 | 16.6 | yes | extracted pa_core |
| pae | at least 20 % | 24.6 | 27.7 | 28.7 | 21.8 | yes | extracted pa_core |
| gain | at least 18 dB | 22.3 | 21.7 | 22.9 | 22.9 | yes | extracted pa_core |
| s11 | at most -10 dB | -26.8 | -19.3 | -19.9 | -26.8 | yes | extracted pa_core |
| stability | at least 1 | 1.49 | 1.53 | 1.52 | 1.32 | yes | extracted pa_core |
| lv_stress | at most 1.5 V | 1.36 | 1.34 | 1.37 | 1.43 | yes | extracted pa_core |
| iq_trim | at most 6 % | 1.24 | 2.19 | 1.79 | 2.89 | yes | extracted pa_core |
| quiescent_power | at most 40 mW | 23.3 |  |  |  | yes | extracted pa_core |
| startup | at least 0.95 | 1 | 1 | 1 | 1 | yes | extracted pa_core |
| imd3 | at most -30 dBc | -41.4 | -42.7 | -42.7 | -39.6 | yes | model, tables from extracted pa_core |
| model_p1db | at most 0.5 dB | 0.0848 | 0.101 | 0.0948 | 0.0147 | yes | model, tables from extracted pa_core |
| h2 | at most -35 dBc | -32.3 | -32.4 | -32.9 | -32.4 | stretch, missed | extracted pa_core |
| am_pm | at most 3 deg | 2.59 | 1.72 | 1.87 | 3.51 | stretch, missed | extracted pa_core |
| feed_headroom | at least 0.3 V | 0.708 |  | 0.484 |  | yes | extracted pa_core |
| stack_current | at least 45 mA |  |  | 105 |  | yes | extracted pa_core |
| disabled_current | at most 1 uA | 0.0241 | 0.0186 | 0.00413 | 0.028 | yes | extracted pa_core |
| lv_disabled | at most 1.5 V | 0.126 | 0.0778 | 0.108 | 0.178 | yes | extracted pa_core |
| lv_stress_hot | at most 1.5 V |  |  |  | 1.43 | yes | extracted pa_core |
| iq_trim_hot | at most 6 % |  |  |  | 4.52 | yes | extracted pa_core |
| pae_hot | at least 20 % |  |  |  | 20.6 | yes | extracted pa_core |
| imd3_tt | at most -30 dBc | -41.4 |  |  |  | yes | model, tables from extracted pa_core |
| mismatch_lv | at most 1.5 V |  |  |  | 1.39 | yes | extracted pa_core |
| mismatch_hv_gate | at most 3.3 V |  |  |  | 3.02 | yes | extracted pa_core |
| mismatch_hv_ds | at most 4.2 V |  |  |  | 3.79 | yes | extracted pa_core |
| protect_overshoot | at most 10 % |  |  |  | 1.36 | yes | extracted pa_core |
| protect_drain_trip | at least 2.2 V |  |  |  | 2.38 | yes | extracted pa_core |
| protect_mid_trip | at least 1.21 V |  |  |  | 1.33 | yes | extracted pa_core |

The stretch rows `h2` and `am_pm` gate nothing. `lv_stress` counts every terminal pair, bulk included, of every sg13_lv device: the output device and its replica, the driver and its gate replica, and both MID followers of the protection. `runs/budget_comparison.md` compares every row with the first release's figures and gives the cause of each move: P1dB and the `function` output read 0.06 to 0.15 dB higher, because the benches now use the trapezoidal rule instead of Gear's, which read the output low at their old steps, and h2 reads 6 dB lower in its own run at 13.5 ps. Since the schematic comparison of commit 9f06319 the circuits have changed in the start-up kicks of `pa_bias`, which are off once the references run, and by the load protection (see Load protection). `lv_disabled` reads higher on the extracted core than on the schematic, because the 231 fF of wiring from DRAIN to MID lifts the floating output lv drain as VDDPA ramps with EN low (`doc/design_notes.md`); it stays far under its limit.

## Envelope model

`model/pa_envelope.sv` is a real-number SystemVerilog model: the complex input envelope goes through the driver's and the output stage's AM/AM and AM/PM tables, the quiescent currents follow the trim code, EN gates everything, VDDPA is an input and both supply currents are outputs. The `model` bench (`python3 -m model.bench`, a command bench of `signoff/ikastack.toml`) simulates the transistors at each corner (a power sweep at seven levels from -30 to 0 dBm available, read at the output gate and the output at the code that the trim search sets, and beside it one run with RF off that steps the trim pins through all 32 codes), writes the tables into its run folder, runs the same testbench in Icarus Verilog and Verilator, fails when they disagree, and prints `p1db_error_db` and `imd3_dbc`. `make two_tone` runs a transistor two-tone transient at tt beside the model's IMD3 and records both in `runs/two_tone.md`. `doc/datasheet.md` describes the model's ports and tables.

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

`signoff/pa_core.toml` judges the core alone. Its `signoff run` in the clean CI run at bd9e3b0 ended SIGNOFF PASS with these results:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no error; its TM2.bR reports no pair of lines (see below) |
| LVS, netgen | match |
| Extracted wiring capacitance | 2102 fF |
| Area | 58,535 um2 |
| stack_current, extracted, 0.8 V drain, lv gate at 1.2 V | 103.3 mA at ss_cold (at least 45 mA) |
| Planted fault `tests/faults/replica_drain_to_mid.patch` | caught by LVS |

The deck's recommended rule TM2.bR (5.0 um beside a TopMetal2 line wider than 5.0 um over a run of more than 50.0 um) measures TopMetal2 against its own wide part and reports no pair, even two separate lines 2.5 um apart. TopMetal2 is two shapes, the drain strips, the first joined to the snubber's 10 um bus. The strips are drawn 5.0 um apart, and `layout/pa_core.py` stops when strips that wide and long stand closer. KLayout's plain space check of 5.0 um on the merged TopMetal2, run by hand on the GDS of the clean CI run at bd9e3b0 and not in CI, found no gap.

The rows of `signoff/ikastack.toml` simulate the extracted core (its `[[cell]]` entry gives the layout), with the driver and the bias as schematics. The extraction simulates each cascode finger on its own, with the model's gate resistance on each, and adds 231 fF from DRAIN to MID, so the extracted core first read Rollett K of 0.02 at ff_cold. The drain snubber brought K to 1.38 or more; `doc/design_notes.md` gives the trials. signoff's reports say "on the schematic" for these rows, because two of the three cells are schematics. The extracted core has 277 transistors against 45 in its schematic, and a transient time point of the whole circuit costs about 7 ms of CPU time on it (the budget table below).

## Trim

The production trim measures the VDDPA current with RF off at codes 8 and 24, at 27 C and 2.0 V, interpolates linearly to the 7.0 mA target, rounds and clamps the code, sets it and measures again. The code is then held, so the `iq_trim` figures show the drift of a shipped part at each corner's own temperature and supply. Run it on the transistors with `make trim`, which trims ten mismatch samples at every corner and prints the spread before and after trim and the worst part of each corner, or with `make trim CORNER=ss_cold` for one corner. `make trim TARGET=model` runs the same procedure on the envelope model, from quiescent-current tables that it simulates for each part with the `model` bench's block simulation; `runs/trim_model.txt` holds its output. The DAC gives 0.63 to 1.51 of the nominal replica current over codes 0 to 31, 2.9% a code. `bench/trim_drift.spice` (`make sim BENCH=trim_drift CORNER=ss_cold`) splits the drift of a held code between IREF, the DAC and the replica-to-stack ratio. Readings within 1% of each other stop the procedure with an error, because the DAC would not be steering the current.

Every RF bench runs the same search in ngspice (`bench/trim_search.spice`) before it measures, so its figures are those of a trimmed part.

## Turn-on and settling

After the EN edge the output settles within 0.2 dB in 0.38 to 0.67 us (the `function` bench prints this as turn_on_us at every corner). The `function` bench runs the supply ramp and the enable edge as two parts at once (`bench/segments.py`), reads its output over the 20 cycles that end 1.05 us after the edge, and again 0.25 us earlier: at ss_hot the earlier window reads 0.033 dB lower, and the row's window is within 0.001 dB of the window that ended 1.25 us after the edge at 1d80815. The `rf` bench runs its sweep as two segments at once (`bench/segments.py`): -19 to -9 dBm, and -6 to 0 dBm, whose first step lasts 0.15 us longer because its bias starts from RF off. Each step lasts 0.2 us and its last 10 cycles are read; steps of 0.1 us read P1dB up to 0.2 dB low (`doc/design_notes.md`). Against the sequential sweep at 1d80815, P1dB moved by 0.012 dB at most, PAE by 0.002 points and the stresses by 0.0001 V at tt, ss_hot and ff_cold.

## Time steps

The `rf`, `function` and `model` benches use the trapezoidal rule, because Gear's rule damped the carrier and the trap enough that halving the step moved the output by 0.05 dB and h2 by 5.6 dB. `make variants` runs each bench again with its time step or its step length changed, from the deck that `signoff sim` writes, and records the figures under `runs/`:

| Record | What it shows |
|---|---|
| `runs/time_step_rf_ff_cold.md` | the sweep at 27, 13.5 and 6.75 ps: P1dB within 0.009 dB, PAE 0.010 points, both hv peaks 0.001 V, h2 of the sweep 0.40 dB; the lv peak, every pair counted, reads 1.429 V at 27 ps against 1.419 and 1.418 V, so the CI figure at ff_cold reads 0.010 V high |
| `runs/time_step_h2_ff_cold.md` | h2 in its own run at 13.5, 6.75 and 3.4 ps: -32.92, -32.85 and -32.88 dBc |
| `runs/time_step_function_tt.md` | the `function` output at 36 and 18 ps, 0.004 dB apart |
| `runs/step_time_rf_ss_hot.md` | the sweep with 0.2 and 0.4 us steps |
| `runs/time_step_function_ff_cold.md` | the `function` output at 36, 54 and 27 ps, within 0.011 dB, and that 54 ps saves no CPU time |
| `runs/time_step_model_ff_cold.md` | the `model` figures at 54 and 27 ps: P1dB 0.034 dB apart, the model's P1dB error 0.002 dB |
| `runs/sweep_step_headroom_ss_cold.md` | the `headroom` knees at 25, 10 and 5 mV steps, the least within 0.7 mV |
| `runs/time_step_mismatch_ff_cold.md` | the mismatch cases at 90 and 135 deg at 27 and 13.5 ps, without protection: the hv gate 0.12 V apart, so the sweep runs at 13.5 ps |
| `runs/time_step_protect.md` | the protection loop into 3:1 at 135 deg at tt and ff_cold at 27 ps, against 54 ps in `runs/protect.md`: at ff_cold the settled stresses within 0.022 V, at tt the hv gate 0.11 V apart |

h2 is read from the sweep at 27 ps, interpolated to 10 dBm output like PAE. At 1d80815 it was read in a run of its own at 13.5 ps; the sweep reads it 0.27 to 0.46 dB higher at tt, ss_hot and ff_cold (copies of the `rf` deck run on one machine), within the 0.5 dB resolution of `runs/time_step_rf_ff_cold.md`.

## Crossings

`make crossings` runs the shortest bench of each block (`startup` for the bias, `headroom` for the core, `sp` for the driver) and the whole-circuit `function` bench at the crossings of the specification's ranges: ff at 85 C and 1.8 V, ff at 85 C and 2.2 V, ss at -20 C and 2.2 V, and the passives against the transistors (wcs with ff, bcs with ss). Its corners are in `bench/crossings.toml`, and it records each crossing under `runs/crossings`, failures too, on the extracted core. The records at 56689fd, 84d31c5 and 0e7749a name the commit checked out when each crossing ended; the circuits and benches of all three are those of 56689fd. Every crossing met every row that it ran. The row `pae_hot` keeps the crossing with the least PAE (ff, 2.2 V and 85 C) in the sign-off.

## Load mismatch

`make mismatch JOBS=4` drives the amplifier, extracted core with the other blocks as schematics, at the top of its power sweep into a 3:1 VSWR load at eight phases, and writes `runs/mismatch.md`: every figure at every level for every case, the worst phase of each corner, the settling check and each run's CPU time, failures as rows. It runs `make layout` first and holds `JOBS` ngspice runs at once.

| Item | Setting |
|---|---|
| Loads | \|Gamma\| = 0.5 at 0 to 315 degrees in steps of 45, Z = 50(1 + Gamma)/(1 - Gamma) as a resistor in series with an inductor or a capacitor at 915 MHz; 50 ohm at ff_cold for reference |
| Corners | ff_cold, tt, and ff_hot_high (ff, 2.2 V, 85 C) from `bench/mismatch.toml` |
| Drive | -6, -3 and 0 dBm available (full output), 0.2 us a level at 13.5 ps, each read over its last 10 cycles; 0 dBm lasts 0.4 us longer and is read over its last 91 cycles, which end 1 us after the start, where the settled limits apply |
| Figures | output power into the load, 0.5 Re(V conj(I)) at 915 MHz; the largest lv terminal-pair voltage; the largest hv gate-to-terminal and drain-source voltages; the `rf` bench's hv_drain_vmax_v; the drain peak; the largest line of the output spectrum that is not a harmonic |

The sweep runs at 13.5 ps, because at 27 ps the hv gate peak read 0.12 V low (`runs/time_step_mismatch_ff_cold.md` as committed in d3ff252, on the design without protection). Worst phase at full output on the extracted core, with the protection at 13.5 ps (`runs/mismatch.md`, made at d0d2067) and without it at 27 ps (`runs/mismatch_unprotected.md`, made at 2c093eb):

| Corner | lv (V), limit 1.5 settled | hv gate (V), limit 3.3 | hv drain-source (V), limit 4.2 settled, 5.3 at any instant | Without protection: lv, hv gate, hv drain-source (V) |
|---|---|---|---|---|
| ff_cold | 1.442 at 225 deg | 3.170 at 90 deg | 3.939 at 90 deg | 1.715, 4.653, 5.329 |
| ff_hot_high | 1.416 at 225 deg | 3.072 at 90 deg | 3.807 at 90 deg | 1.621, 3.994, 4.609 |
| tt | 1.309 at 270 deg | 3.367 at 135 deg | 4.127 at 135 deg | 1.342, 3.589, 4.253 |

Every settled limit holds at every phase at the two ff corners. At tt the loop only just trips, and the hv gate reads 3.330 and 3.367 V at 90 and 135 deg; `signoff/pending` lists it, with the three attempts at the drain trip in `doc/design_notes.md`. With the drain coupling and the MID followers' feed, the same deck at tt reads the hv gate at 3.180 V at 90 deg and 3.074 V at 135 deg (`runs/mismatch_tt_coupling.md`); the other phases, and tt and ss at 2.2 V, are not yet run. The check at 6.75 ps (`runs/time_step_mismatch_protected_ff_cold.md`) was made at 60989a2 on the first protection and has not been run on this one.

`bench/mismatch.spice` sets the load by `.param phase_deg=90 reflection=0.5`. `signoff sim bench/mismatch.toml mismatch --corner ff_cold --out build/NAME` runs that load; `--at phase_deg=45` does not reach it, because ngspice keeps the deck's own later definition. For another load, `bench/mismatch_record.py` copies the deck that signoff wrote with the two parameters changed, and checks the load that each run prints. `bench/mismatch_measure.py` holds the measurement, and `tests/test_mismatch_measure.py` tests it.

## Load protection

`pa_protect` watches two peaks, each against a matched follower on a cascode gate: the output lv drain (MID), through a wide lv source follower, against an lv follower whose gate follows VCASD through a filter to VSSPA, both supplied from a feed of their own that a PMOS copy of their sinks holds at VCASD's level, and 0.37 of the drain swing, through a capacitive tap and an hv follower, against an hv follower on VCASO. Each comparison has its own hold node and pair, and both pairs feed one mirror. A 5 uA release holds the loop filter (1.9 pF with a 100 kohm zero) low until a pair passes balance; above it the filter voltage turns on an hv shunt across RFIN, so the drive falls until that hold node sits at its trip. The bias is a 5 uA copy of the flat reference (IPROT), so the block draws nothing with EN low. Into 50 ohm it must leave P1dB, PAE and gain within 0.1 dB and 0.2 points of the design without it. `runs/protect_quiet.md` runs the `rf` bench with and without `Xprotect` at the four corners: P1dB moves by 0.011 dB at most, gain by 0.024 dB and PAE by 0.076 points, so the protection does not act into 50 ohm; that record predates the reference's gate filter and its 2 um width, with which the MID reference sits 32 mV over its hold node at ff, 2.2 V, 85 C and 0 dBm (`doc/design_notes.md`).

| Command | Runs | Record |
|---|---|---|
| `make protect` | `bench/protect.spice` on the extracted core at ff_cold, ss_hot and tt, 54 ps: a 1 dB source step into 3:1 at 0, 135, 270 and 315 deg, and a load step from 50 ohm and back and EN rising into the load at 0 deg | `runs/protect.md` |
| `make protect_threshold` | `bench/protect_threshold.spice`, the bias and the protection alone with the loop open, MID and then the drain swing ramped, at the four corners and at ff, 2.2 V, 85 C, with ten mismatch samples each | `runs/protect_threshold.md` |
| `make input_rise` | `bench/input_rise.spice` at ff_cold from its own configuration `bench/input_rise.toml`: the input rises once from -25 to 0 dBm available in 500 ns, and every lv terminal pair is read from the start of the rise, at 27 and 13.5 ps | `runs/input_rise.md` |

The loop record (commit d0d2067, whose lv figures count only the output device, the driver and the MID detect follower's drain, gate and source), settled figures 1 us after full input into 3:1, as the limits define them. They are not yet steady: between 0.5 and 1.0 us the hv gate at ff_cold and 135 deg still rose 0.068 V (3.046 to 3.114 V) and the lv pair at 0 deg fell 0.048 V, more than the 0.05 and 0.02 V resolutions. In the CI run at 195575b the same case reads the hv gate at 3.067 V in its last window, 0.25 us after the source returns to 0 dBm at 1.25 us, so it did not go on rising; a longer run at full input was not made.

| Figure | ff_cold | ss_hot | tt |
|---|---|---|---|
| Largest settled lv, hv gate, hv drain-source over the four phases (V) | 1.376, 3.114, 3.889 | 1.323, 2.147, 2.961 | 1.378, 3.169, 3.911 |
| Output power protected at 135 deg (dBm) | 14.99 | 11.15 | 14.23 |
| Largest overshoot after a 1 dB source step | 1.9% (135 deg) | 0.5% | 0.8% |
| Load step at 0 deg: acting, release error | 0.18 us, 0.010 dB | under every limit throughout | under every limit throughout |
| EN rising into 3:1 at 0 deg: acting | 0.52 us | under every limit throughout | under every limit throughout |

At 27 ps (`runs/time_step_protect.md`) the ff_cold figures at 135 deg move by 0.022 V at most and the overshoot by 0.2 points, but at tt, where the loop only just acts, the hv gate reads 3.281 V against 3.169 V, so the tt figures of `runs/protect.md` read low, and 1 us after EN rises into 3:1 at tt it reads 3.358 V. Before the drain coupling, in a load step at ff_cold and 135 deg the hv drain-source peaked at 5.282 V at 27 ps, 0.02 V under its breakdown. The trip spreads over ten samples from 2.377 to 2.491 V of drain swing at ff_cold, 2.580 to 2.672 V at tt and 2.231 to 2.351 V at ff, 2.2 V, 85 C; at ss_cold one sample trips at the end of the 3.0 V ramp and nine do not trip within it. The MID trip spans 1.259 to 1.426 V over every corner and sample, and passes its 1.41 V bound at ss_cold (`runs/protect_threshold.md`, `signoff/pending`). CI holds both trips at ff_cold with ten samples (`protect_drain_trip`, `protect_mid_trip`), and the settled stresses and the overshoot of one closed-loop run at ff_cold and 135 deg (`mismatch_lv`, `mismatch_hv_gate`, `mismatch_hv_ds`, `protect_overshoot`). The planted fault `protect_mid_reference_on_vcaso` feeds the MID reference's gate filter from the wrong cascode gate, and `protect_mid_trip` catches it. `bench/protect_measure.py` reads the loop's waveforms, and `tests/test_protect_measure.py` tests it.

### Drain coupling

The records above were made before the 0.2 pF from the drain to the output cascode gate. `python3 bench/coupling_record.py` sweeps that share on copies of the project and writes `runs/coupling.md`: P1dB and PAE at ss_hot, and the stresses into 3:1 at 135 deg at ff_cold, 13.5 ps, with the loop open. No share both holds the hv gate at 3.3 V and keeps P1dB at ss_hot within 0.5 dB, so the share bounds the hv drain-source alone (`doc/design_notes.md`). With it, the loop at ff_cold and 135 deg reads (`python3 bench/protect_record.py --corner ff_cold --phase 135 --time-step 13.5p`, extracted core):

| Case | Acting | Settled lv, hv gate, hv drain-source | Largest lv, hv gate, hv drain-source at any instant |
|---|---|---|---|
| Full input into 3:1 from the start | | 1.306, 3.100, 3.872 V | 1.640, 3.850, 4.545 V |
| Load step from 50 ohm | 0.21 us | 1.306, 3.099, 3.871 V | 1.657, 4.454, 5.092 V |
| EN rising into 3:1 | 0.55 us | 1.309, 3.115, 3.886 V | 1.385, 3.901, 4.591 V |

At 6.75 ps every voltage moves by 0.02 V at most (`runs/time_step_protect_coupling_ff_cold.md`). The hv gate still passes 3.3 V before the loop acts (`mismatch_instant` in `signoff/pending`).

## Sign-off

The project needs the command `signoff` on the machine; it judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off. What is not met yet is listed, with its reason and best figure, in `signoff/pending`.

You set up a fresh machine and run the whole job (tests and sign-off) with:

    bash .ci/run

In a clean clone at commit bd9e3b0 with an empty HOME it ended SIGNOFF PASS for both configurations, with 348 unit tests passed, in 25 min 15 s on 8 cores and 145.8 CPU-minutes of user time. The budget is priced at 13 ms a time point of the whole circuit with the extracted core, the slowest machine seen; `.ci/run` measures its own machine's cost a point on `rf` and `function` (9.38 ms there, so that machine is priced 1.39 times) and prints the whole run at that price. The next clean run, at 3b4e1bd, also ended SIGNOFF PASS with 348 tests, but its machine measured 14.59 ms a point, slower than the 13 ms of the price, and took 41 min 10 s and 228.6 CPU-minutes (205.3 CPU-minutes, 36.7 minutes of wall time and 12.0 minutes for its longest run at 13 ms). The table gives the run at bd9e3b0:

| Quantity | Budget | Run at bd9e3b0, priced |
|---|---|---|
| CPU time | 150 min | 203.6 min |
| Wall time on 8 cores | 25 min | 35.0 min |
| Longest ngspice run | 10 min | 11.3 min (`protect`, 49,286 points) |

The budget is not met, and `signoff/pending` lists it (`ci:budget`): `rf`, `function` and `model` each simulate the circuit at every corner, because each locked row reads the bench that its figure names. `runs/segments_comparison.md` compares every figure of those benches before and after they became segments. The table of that run, as `doc/budget_table.py` wrote it from the CPU time and points that each ngspice run prints (`bench/cpu_time.sh`):

| Bench | Runs | Time points a run | CPU time a run | CPU time a point | CPU time in all |
|---|---|---|---|---|---|
| function | 4 | 37,634 | 358 s | 9.5 ms | 23.8 min |
| headroom | 2 | 0 | 136 s | no transient | 4.5 min |
| idle | 1 | 240 | 7 s | 27.9 ms | 0.1 min |
| model | 4 | 45,704 | 423 s | 9.3 ms | 28.2 min |
| protect | 1 | 49,286 | 491 s | 10.0 ms | 8.2 min |
| protect_threshold | 10 | 0 | 26 s | no transient | 4.3 min |
| rf | 5 | 58,466 | 545 s | 9.3 ms | 45.4 min |
| sp | 4 | 0 | 6 s | no transient | 0.4 min |
| startup | 8 | 2,959 | 23 s | 7.8 ms | 3.1 min |
| trim | 50 | 291 | 9 s | 30.6 ms | 7.4 min |
| all | 89 | 713,446 in all | | | 125.5 min |


`rf` runs two segments of its sweep at once (-19 to -9 dBm, and -6 to 0 dBm) and reads h2 from the sweep; `function` runs its supply ramp and its enable edge at once; `model` runs its sweep in four segments and its codes at 10 ns. The rest of the CPU time is the planted faults (one `model` run, eight `startup` runs and ten `protect_threshold` runs), the unit tests, the model's Icarus Verilog and Verilator runs, the extraction and the drawn core's own sign-off. You price a new run as its time points times 13 ms. `.ci/install` installs pytest (from Debian's packages where the machine's Python refuses pip), and Icarus Verilog and Verilator from Debian's packages where the machine lacks them.

You run the unit tests alone with:

    bash .ci/install && make test

`make sim BENCH=rf CORNER=ss_hot` runs one bench at one corner while you design.

## Files

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: `pa_driver`, `pa_bias`, `pa_core` (output stack, replica and trim DAC), `pa_protect` (load mismatch protection), `pa_top`, and the application parts `pa_choke` and `pa_trap` |
| `bench/` | ngspice benches, the application circuit and its operating point hints, the measurement and record scripts of the rf sweep, the two-tone run, the load mismatch sweep and the protection loop, the variants script, the CPU-time probe, and the configurations of the crossings, the two-tone run, the mismatch sweep and the protection loop |
| `model/` | the envelope model and its testbench, and the `model` bench that makes its tables and runs it |
| `trim/` | the production trim procedure, on the transistors or on the model |
| `signoff/` | the sign-off configurations (`ikastack.toml` for the amplifier, `pa_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | unit tests of the trim procedure, the model, the model bench and the rf, two-tone, mismatch and protection measurements, the variants script and the doc scripts, with their cases, and the planted faults under `tests/faults` |
| `layout/` | the script that draws the core cell `pa_core` |
| `doc/` | the datasheet with its plots and their script (`doc/plots.py`), the design review, the design notes, the results tables', budget table's and run comparison's scripts, and the layout picture with its script |
| `runs/` | recorded runs outside CI: the settling checks, the time-step and step-length variants, the crossings, the two-tone run, the load mismatch sweeps with and without protection, the protection loop, the trim on the model, the trim bench's cost and the comparisons of the sign-off figures before and after the budget changes |
