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

Every figure below comes from `signoff run signoff/ikastack.toml` on the schematic, with estimated wire loads, before the core was drawn. Each cell is the worst value at that corner, over the ten mismatch samples of `iq_trim` and the two temperatures of `startup`. The `lv_stress_hot` figure is taken at ff and 2.2 V, but at 85 C. The table is written by `python3 doc/results_table.py` from that run's `values.csv`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Met |
|---|---|---|---|---|---|---|
| function_tt | at least 10 dBm | 14.7 |  |  |  | yes |
| function | at least 10 dBm | 14.7 | 12.4 | 13.9 | 16.2 | yes |
| p1db | at least 10 dBm | 13.6 | 10.3 | 12.5 | 15.5 | yes |
| pae | at least 20 % | 24.1 | 27.1 | 28.2 | 21.4 | yes |
| gain | at least 18 dB | 23.7 | 23 | 24.2 | 24.2 | yes |
| s11 | at most -10 dB | -21.4 | -16.4 | -16.8 | -28 | yes |
| stability | at least 1 | 2.33 | 2.45 | 1.97 | 2.19 | yes |
| lv_stress | at most 1.5 V | 1.42 | 1.11 | 1.29 | 1.73 | no |
| iq_trim | at most 6 % | 1.53 | 2.02 | 5.38 | 2.67 | yes |
| quiescent_power | at most 40 mW | 24.1 |  |  |  | yes |
| startup | at least 0.95 | 1 | 1 | 1 | 1 | yes |
| imd3 | at most -30 dBc |  |  |  |  | not built |
| model_p1db | at most 0.5 dB |  |  |  |  | not built |
| h2 | at most -35 dBc | -26.3 | -26.6 | -26.5 | -26.1 | stretch, missed |
| am_pm | at most 3 deg | 5.29 | 2.84 | 4.24 | 6.67 | stretch, missed |
| feed_headroom | at least 0.3 V | 0.685 |  | 0.496 |  | yes |
| stack_current | at least 45 mA |  |  | 101 |  | yes |
| disabled_current | at most 1 uA | 0.185 | 0.223 | 0.175 | 0.149 | yes |
| lv_disabled | at most 1.5 V | 0.0289 | 0.0252 | 0.0674 | 0.0332 | yes |
| lv_stress_hot | at most 1.5 V |  |  |  | 1.51 | no |

The stretch rows `h2` and `am_pm` gate nothing. The envelope model and its rows `imd3` and `model_p1db` are not built yet. Since the core was drawn, `signoff/ikastack.toml` simulates its extracted netlist in every row, while `pa_driver` and `pa_bias` stay schematic; of the benches behind the table, only `headroom`, `idle`, `rf` and `sp` have been run on the extracted core so far, `sp` at every corner and the others at tt (see Layout).

## Layout

The core cell `pa_core` (output stack, replica and trim DAC) is drawn by one klayout.db script with the kit's PCells:

    make layout              # writes build/gds/pa_core.gds
    signoff run signoff/pa_core.toml
    python3 doc/layout_plot.py   # doc/pa_core_layout.png

`make layout` runs `layout/pa_core.py` with `$(PYTHON_EXE)`, which defaults to `python3` and needs the `klayout` Python module (`klayout -zz -r layout/pa_core.py` also works). The script reads every device size from `ip/pa_core.spice` by instance name, so a size change in the schematic needs no edit of the script, and it stops, naming them, when the schematic holds a device that it does not place.

![pa_core layout](doc/pa_core_layout.png)

The cell is 280 by 201 um (56,246 um2 by the `signoff run signoff/pa_core.toml` LVS figure). The VCASO bypass is two 58 um MIM pieces at the top left (the kit allows at most 5625 um2 for one MIM), whose Metal5 bottom plates merge with the VSSPA column beside the output stack, and whose top plate reaches the VCASO spine by a TopMetal1 tab. The 51 um replica bypass sits under them on the same Metal5 sheet, and its top plate runs on TopMetal1 across the DAC to the IREP spine.

The output stack is at the top: the lv array lies between two cascode rows, joined to them by Metal2 MID sheets. The array holds two shorted dummy fingers at each end, a half of 24 fingers, the replica finger, a diffusion break, and a half of 26 fingers: the replica is one finger, so its drain strip cannot be shared with an output finger, and it rises on Metal2 through a notch in the upper MID sheet to its spine. Each cascode row is one PCell of 50 fingers whose gate strap is cut into five devices of 10 fingers; each strap feeds its own 35 ohm rsil stopper on the row's outer side, and the stoppers' far ends meet on a Metal2 VCASO bar. Substrate ties run above and below the stack and in the gaps beside the lv array (LU.b allows no more than 20 um to a tie).

The DAC is below: two rows of unit sources in common centroid, with the diode, the base source and the two shift sources split over both rows (they copy IREF as the units do) and a dummy at each end, then the switch row, each switch in its own well, then the logic. The replica cascode, the bleed and the shift mirror's two NMOS sit beside the logic, and the feed and shift resistors at the right of the source rows, with Metal3 channels between the rows and Metal4 spines at the right.

The drain and VSSPA carry the 40 mA peak on the top metals: by the maximum current densities of the SG13G2 process specification (section 2.15), TopMetal1 takes 15 mA/um and TopMetal2 16 mA/um, and the drain's TopMetal2 is two strips of 19.7 um, TopMetal1 is 16 um over each cascode row, and the VSSPA TopMetal1 over the lv array is 8.96 um wide. Each finger's source and drain strip is 0.21 um of Metal1 and Metal2 (0.36 and 0.6 mA at that width). With 50 lv fingers, a finger carries 0.8 mA at the peak and a shared MID strip 1.6 mA, which leaves it on Metal2 at both ends, 0.8 mA each, over the 0.6 mA of that Metal2; a cascode MID strip leaves at one end with the same 0.8 mA. Those limits are for lasting current, and the peak is not, but the strips have no margin left at the peak.

`signoff/pa_core.toml` judges the core alone: zero errors in the kit's KLayout deck, the netgen match (60 devices), the capacitance extraction (2125 fF of wiring in all), the stack current at 0.8 V drain on the extracted core (`bench/core_knee.spice`, 103.3 mA at ss_cold against at least 45 mA, 143.0 mA at most over its three corners), and one planted layout fault, `tests/faults/replica_drain_to_mid.patch`, which LVS catches. All of these are from `signoff run signoff/pa_core.toml` on this drawing, which ended SIGNOFF PASS.

The extracted core holds 286 transistors, one a finger, against 60 device instances in the schematic (415 transistors in the drawing before the finger cut).

On the extracted core (`signoff sim signoff/ikastack.toml sp --corner tt,ss_hot,ss_cold,ff_cold`, build/sim_sp_extracted), the `sp` bench gave a least gain of 22.56, 21.92, 23.05 and 23.13 dB and a largest S11 of -26.6, -19.1, -19.7 and -28.1 dB at tt, ss_hot, ss_cold and ff_cold, but Rollett K of only 0.23, 0.46, 0.41 and 0.026, where the schematic gave 1.89 at tt and 1.80 at ff_cold (`--schematic`, build/sim_sp_schematic). Two things part them. The extracted netlist simulates each cascode finger as an instance, so a device of ten fingers has 3.5 ohm of the model's gate resistance, about 38.5 ohm with its stopper against the schematic's 70 ohm. And the extraction adds 231 fF of wiring capacitance from DRAIN to MID, across the cascode; with that one capacitor taken out of a copy of the tt deck, K read 1.27. The drain plate over the cascode rows starts on Metal4 for that reason: on Metal3 it lay just over the MID strips, the capacitance was 255 fF and K read 0.049 at tt and -0.116 at ff_cold. In a trial on copies of the extracted decks, stoppers of four times the length (l=35.2u) gave K of 1.53, 1.61, 1.54 and 1.22 at the four corners, and three times the length 0.92 at ff_cold; the design keeps the 8.8 um stoppers, and `stability` stays in `signoff/pending`.

On the extracted core at ff_cold (`signoff sim signoff/ikastack.toml rf --corner ff_cold`, build/sim_rf_extracted), the `rf` bench gave 16.55 dBm of P1dB, 21.9% PAE and 1.39 V of lv stress, and at ff_cold and 85 C 20.6% PAE and 1.41 V; ngspice's analysis time was 934 s at ff_cold and 882 s at 85 C, the two run side by side with another simulation on the machine (the drawing before the finger cut took 989 s at tt). One trim run at tt on the extracted core (`signoff sim signoff/ikastack.toml trim --corner tt --samples 0`, build/sim_trim_extracted; `--samples 1` is refused) took 29 s and found code 15 with 0.64% of quiescent-current error.

## Trim

The production trim measures the VDDPA current with RF off at codes 8 and 24, at 27 C and 2.0 V, interpolates linearly to the 7.0 mA target, rounds and clamps the code, sets it and measures again. The code is then held, so the `iq_trim` figures show the drift of a shipped part at each corner's own temperature and supply. Run it on the transistors with `make trim`, which trims ten mismatch samples at every corner and prints the spread before and after trim and the worst part of each corner, or with `make trim CORNER=ss_cold` for one corner. The DAC gives 0.63 to 1.51 of the nominal replica current over codes 0 to 31, 2.9% a code. `bench/trim_drift.spice` (`make sim BENCH=trim_drift CORNER=ss_cold`) splits the drift of a held code between IREF, the DAC and the replica-to-stack ratio. Readings within 1% of each other stop the procedure with an error, because the DAC would not be steering the current.

Every RF bench runs the same search in ngspice (`bench/trim_search.spice`) before it measures, so its figures are those of a trimmed part.

## Turn-on and settling

After the EN edge the output settles within 0.2 dB in under 1 us (the `function` bench prints this as turn_on_us at every corner). The slowest bias node, the cascode gate string, settles with 90 ns, and after a step of input power the gate bias settles with under 40 ns. `runs/settling.md` records the checks that the measured windows of `function` and `rf` start after the bias has settled.

## Crossings

`make crossings` runs the shortest bench of each block (`startup` for the bias, `headroom` for the core, `sp` for the driver) and the whole-circuit `function` bench at the crossings of the specification's ranges: ff at 85 C and 1.8 V, ff at 85 C and 2.2 V, ss at -20 C and 2.2 V, and the passives against the transistors (wcs with ff, bcs with ss). Its corners are in `bench/crossings.toml`, and it records each crossing under `runs/crossings`, failures too. The row `pae_hot` keeps the crossing with the least PAE (ff, 2.2 V and 85 C) in the sign-off.

## Sign-off

The project needs the command `signoff` on the machine; it judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off. What is not met yet is listed, with its reason and best figure, in `signoff/pending`.

You set up a fresh machine and run the whole job (tests and sign-off) with:

    bash .ci/run

You run the unit tests alone with:

    python3 -m pip install pytest && make test

`make sim BENCH=rf CORNER=ss_hot` runs one bench at one corner while you design.

## Files

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: `pa_driver`, `pa_bias`, `pa_core` (output stack, replica and trim DAC), `pa_top`, and the application parts `pa_choke` and `pa_trap` |
| `bench/` | ngspice benches, the application circuit and the rf sweep's measurement script |
| `trim/` | the production trim procedure |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the trim procedure and of the rf measurement, with their cases |
| `layout/` | the script that draws the core cell `pa_core` |
| `doc/` | the design review, the design notes and the layout picture with its script |
