# ikastack datasheet

ikastack is a 915 MHz class-AB power amplifier hard macro for the 902 to 928 MHz ISM band on IHP SG13G2. It delivers 10 dBm or more into 50 ohm with no output transformer, from one 1.8 to 2.2 V supply, and you trim its output-stage quiescent current in production through a five-bit word on pins.

A resistive-feedback cascode driver sets the 50 ohm input match and about half of the gain. A stacked output stage, an sg13_lv common-source device under an sg13_hv common-gate device, drives a 50 ohm loadline directly. A replica of the output stack at 1/50, fed from a temperature-flat reference through a 5-bit binary-weighted current DAC, sets the output gate bias. The cascode gates come from an rppd string fed by a copy of the same reference, so that the output lv drain keeps its voltage over supply, temperature and process. The output-stage drain is its own pin (VDDPA), fed through an external choke, so that an envelope-tracking supply modulator can feed it in a later release. A load protection block senses the peaks of the output lv drain and of the drain, and above its trip it shunts the input, so that the stack stays inside its stress limits into a mismatched antenna.

## Block diagram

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

The IP holds no clocked logic. EN and TRIM0 to TRIM4 are static pins that drive transistor switches in the bias and the DAC, so no digital flow (synthesis, timing or place and route) applies to it.

## Pins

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

You mount the die with a 1 nH bond wire on every pad: three on VSS, four on VSSPA and one on each other pin. The ground pads run VSS three times, then VSSPA four times. The VDDPA supply reaches the VDDPA wire through an RF choke, and a series L-C trap on the board side of the VDDPA wire shorts the second harmonic.

| Part | Value | Place |
|---|---|---|
| RF choke | 15 nH, Q 30 at 915 MHz | from the VDDPA supply to the board end of the VDDPA wire |
| H2 trap | 9 nH in series with 0.76 pF, Q 30, tuned with the 1 nH wire to 1.83 GHz | from the board end of the VDDPA wire to ground |
| Bond wires | 1 nH and 0.1 ohm each, neighbouring ground wires coupled with k of 0.4 | every pad |
| Supply source resistance | 0.2 ohm | VDD and VDDPA |
| Source and load | 50 ohm | RFIN and RFOUT |

Every figure below was simulated in exactly this circuit (`bench/pa_application.spice`), with EN and the trim pins driven from CMOS outputs through 1 kohm.

## Layout

The drawn core `pa_core` (output stack, replica and trim DAC) is 289.5 by 202.2 um. It passes the kit's KLayout DRC with no error (that deck's TM2.bR reports no pair of lines; the drain strips are drawn 5.0 um apart to meet it) and matches its schematic in netgen (`signoff run signoff/pa_core.toml`). Only the core is drawn: the driver, the bias, the DC blocks, the VDD bypass and the pads are schematics, so this release gives no outline of the whole macro. The picture is written by `doc/layout_plot.py`.

![pa_core layout](pa_core_layout.png)

## Absolute maximum ratings

The design was simulated up to these values and no further. Stay inside them.

| Quantity | Limit |
|---|---|
| VDD and VDDPA | 2.2 V |
| Available RF input power | 0 dBm |
| Temperature | -20 to 85 C |
| Rise of the RF input envelope from -25 to 0 dBm available | 500 ns at the fastest |

Into 50 ohm at 2.2 V and 0 dBm input the largest voltage across any terminal pair, bulk included, of any sg13_lv device stays under 1.5 V: 1.43 V at most, the output device's drain-to-gate pair with fast devices (rows `lv_stress` and `lv_stress_hot` of the CI run below, at 27 ps; at ff_cold it reads 0.010 V lower at 13.5 ps, `runs/time_step_rf_ff_cold.md`). The sg13_hv gate oxide and drain stay under the 3.3 V and 5.3 V of the SG13G2 process specification (section 2.4). Above 2.2 V or 0 dBm this was not checked. Until the output gate bias settles after a drive step, the lv pairs read higher: with the input rising linearly in dBm from -25 to 0 dBm available in 500 ns at ff_cold, the largest lv pair, the output device's drain-to-gate, reads 1.46 V from the start of the rise and 1.43 V once settled (`make input_rise`, `runs/input_rise.md`, 27 ps; 0.003 and 0.010 V lower at 13.5 ps, and the settled figure 0.002 V lower 0.2 us earlier, `runs/input_rise_settling.md`). Faster rises were not run, so ramp the input over at least 500 ns.

## Load mismatch

You may drive the amplifier at 0 dBm available and 2.2 V into a 3:1 load at any phase with fast devices from -20 to 85 C: 1 us after the load or EN changes, every sg13_hv gate stays under 3.3 V and every sg13_hv drain-source under 4.2 V, in runs of the nominal part (mismatch samples were run for the trips alone, `runs/protect_threshold.md`); the closed-loop runs of `runs/protect.md`, at 0, 135, 270 and 315 deg, count the protection's own devices as well. With typical devices the hv gate passed 3.3 V by up to 0.07 V at 90 and 135 deg in that record; with the drain coupling and the MID followers' feed it reads 3.180 and 3.074 V there at 2.0 V (`runs/mismatch_tt_coupling.md`), but the other phases and 2.2 V are not run, so the rating does not yet hold at tt. The sg13_lv pairs are not rated into 3:1: the table's lv column counts the output device, the driver and the MID detect follower's drain, gate and source, and leaves out the MID reference follower, both gate replicas and every bulk terminal, and with every pair counted only the closed-loop run at ff_cold and 135 deg has been made (row `mismatch_lv`). Figures at 0 dBm available, extracted core, 13.5 ps, from `make mismatch` at commit d0d2067 (`runs/mismatch.md`), read in the window that ends 1 us after the start:

| Corner | Into 50 ohm: lv, hv gate, hv drain-source (V) | Worst 3:1 phase: lv (V) | Worst 3:1 phase: hv gate (V) | Worst 3:1 phase: hv drain-source (V) | Least output power into 3:1 (dBm) |
|---|---|---|---|---|---|
| ff_cold | 1.376, 2.551, 3.141 | 1.442 at 225 deg | 3.170 at 90 deg | 3.939 at 90 deg | 12.79 at 315 deg |
| ff, 2.2 V, 85 C | not run | 1.416 at 225 deg | 3.072 at 90 deg | 3.807 at 90 deg | 12.62 at 315 deg |
| tt | not run | 1.309 at 270 deg | 3.367 at 135 deg | 4.127 at 135 deg | 12.57 at 0 deg |

The table was made before the 0.2 pF drain coupling and the MID followers' own feed. With both, the closed loop at ff_cold and 135 deg reads lv 1.306 V, hv gate 3.100 V and hv drain-source 3.872 V 1 us after full input into 3:1 (`runs/protect_coupling_ff_cold.md`, 13.5 ps, made before the feed); the other phases and corners are not yet run on this design.

Until the protection acts the stack sees its unprotected peaks, which the drain coupling lowers: in a load step from 50 ohm to 3:1 at 135 deg at ff_cold the hv gate reaches 4.45 V, over its 3.3 V oxide rating, for about 0.2 us, and the hv drain-source 5.09 V against its 5.3 V breakdown (`runs/protect_coupling_ff_cold.md`, 13.5 ps; within 0.02 V at 6.75 ps). That so short an excess is safe is not shown, and at tt the hv gate still reads 3.36 V 1 us after EN rises into that load. Without protection the worst stresses at ff_cold were lv 1.715 V, hv gate 4.653 V and hv drain-source 5.329 V (`runs/mismatch_unprotected.md`, 27 ps).

## Performance

Every figure comes from the `signoff run signoff/ikastack.toml` of `.ci/run` in a clean clone at commit bd9e3b0, which simulated the drawn core as extracted from its layout (`pa_core`) with the driver, the bias and the load protection as schematics, at four corners:

| Corner | Devices | VDD and VDDPA | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 2.0 V | 27 C | typical |
| ss_hot | slow | 1.8 V | 85 C | worst case |
| ss_cold | slow | 1.8 V | -20 C | worst case |
| ff_cold | fast | 2.2 V | -20 C | best case |

Min and Max run over every corner, over ten fixed-seed mismatch samples at each corner for the trim and over -20 and 85 C at each corner for the start-up. Typ is the tt value, left empty where tt itself has several. `lv_stress_hot` and `pae_hot` are taken at ff and 2.2 V, but at 85 C. The rows `imd3` and `model_p1db` come from the envelope model, whose tables the same run made from the extracted core at each corner. The table is written by `python3 doc/results_table.py --values VALUES --datasheet` from the run's `values.csv`.

| Figure | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| function | Output power into 50 ohms at 915 MHz, -5 dBm available input, whole circuit from enable | 13 | 15.3 | 16.7 | at least 10 dBm | extracted pa_core |
| p1db | Output P1dB at 915 MHz | 11.4 | 14.8 | 16.6 | at least 10 dBm | extracted pa_core |
| pae | PAE at 10 dBm output, all supply pins counted | 21.8 | 24.6 | 28.7 | at least 20 % | extracted pa_core |
| gain | Small-signal gain, least over 902 to 928 MHz | 21.7 | 22.3 | 22.9 | at least 18 dB | extracted pa_core |
| s11 | Input return loss S11, greatest over 902 to 928 MHz | -26.8 | -26.8 | -19.3 | at most -10 dB | extracted pa_core |
| stability | Rollett K, least over 10 MHz to 10 GHz | 1.32 | 1.49 | 1.53 | at least 1 | extracted pa_core |
| lv_stress | Largest voltage across any terminal pair of any sg13_lv device at full output | 1.34 | 1.36 | 1.43 | at most 1.5 V | extracted pa_core |
| iq_trim | Output-stage quiescent current after trim, error from its target | 0.0987 |  | 2.89 | at most 6 % | extracted pa_core |
| quiescent_power | Quiescent supply power, enabled with RF off, at 2.0 V and 27 C | 23.3 | 23.3 | 23.3 | at most 40 mW | extracted pa_core |
| startup | Bias reference current after a 1 ms supply ramp, as a share of its current when started by an initial condition | 1 |  | 1 | at least 0.95 | extracted pa_core |
| imd3 | IMD3, two tones 200 kHz apart at 4 dBm total output, from the model | -42.7 | -41.4 | -39.6 | at most -30 dBc | model, tables from extracted pa_core |
| model_p1db | Model P1dB against the transistors, absolute difference | 0.0147 | 0.0848 | 0.101 | at most 0.5 dB | model, tables from extracted pa_core |
| h2 | Second harmonic at 10 dBm output | -32.9 | -32.3 | -32.3 | at most -35 dBc (stretch) | extracted pa_core |
| am_pm | AM/PM, phase change from small signal up to P1dB | 1.72 | 2.59 | 3.51 | at most 3 deg (stretch) | extracted pa_core |
| feed_headroom | Least headroom of the DAC, IREF and IDRV feeds, at codes 0, 8, 24 and 31 | 0.484 | 0.708 | 0.708 | at least 0.3 V | extracted pa_core |
| stack_current | Output stack current at 0.8 V drain with the lv gate at 1.2 V | 105 |  | 105 | at least 45 mA | extracted pa_core |
| disabled_current | Supply current with EN low after the supply ramp, VDD and VDDPA together | 0.00413 | 0.0241 | 0.028 | at most 1 uA | extracted pa_core |
| lv_disabled | Largest voltage across a terminal pair of a signal-path sg13_lv device during the ramp with EN low | 0.0778 | 0.126 | 0.178 | at most 1.5 V | extracted pa_core |
| iq_trim_hot | Output-stage quiescent current after trim, error from its target, fast devices at 2.2 V and 85 C | 0.221 |  | 4.52 | at most 6 % | extracted pa_core |
| mismatch_lv | Largest sg13_lv terminal-pair voltage, the protection's own follower included, 1 us after full input into 3:1 at 135 deg | 1.39 |  | 1.39 | at most 1.5 V | extracted pa_core |
| mismatch_hv_gate | Largest sg13_hv gate-to-terminal voltage, the protection's own included, 1 us after full input into 3:1 at 135 deg | 3.02 |  | 3.02 | at most 3.3 V | extracted pa_core |
| mismatch_hv_ds | Largest sg13_hv drain-source voltage 1 us after full input into 3:1 at 135 deg | 3.79 |  | 3.79 | at most 4.2 V | extracted pa_core |
| protect_overshoot | Overshoot of the output envelope after a 1 dB rise of the source, the loop closed, into 3:1 at 135 deg | 1.36 |  | 1.36 | at most 10 % | extracted pa_core |
| protect_drain_trip | Drain swing at which the protection trips, MID quiet | 2.38 |  | 2.49 | at least 2.2 V | extracted pa_core |
| protect_mid_trip | MID peak at which the protection trips, drain quiet | 1.33 |  | 1.36 | at least 1.21 V | extracted pa_core |

`h2` and `am_pm` are stretch rows of the specification, which gate nothing, and both miss their limits. `am_pm` is the output phase against the RFIN voltage, read at the sweep's steps (3 dB apart from -15 dBm available) and at the compression point; the phase can peak between the steps, so the figure can read low. Full output is 0 dBm of available input, the largest that this datasheet rates.

Other figures of the same run:

| Figure | Min | Max | Where |
|---|---|---|---|
| Turn-on time, from the EN edge until the output stays within 0.2 dB | 0.38 us (ff_cold) | 0.67 us (ss_hot) | `function` |
| Largest sg13_hv gate-oxide voltage at full output | | 2.45 V (ff_cold), within 0.001 V at 13.5 and 6.75 ps (`runs/time_step_rf_ff_cold.md`) | `rf` |
| Largest sg13_hv drain voltage at full output | | 4.31 V (ff_cold), within 0.001 V at 13.5 and 6.75 ps (`runs/time_step_rf_ff_cold.md`) | `rf` |
| P1dB of the model, against the transistors of the same sweep | 11.25 against 11.35 dBm (ss_hot) | 16.61 against 16.62 dBm (ff_cold) | `model` |
| PAE at 10 dBm of the model, against the transistors of the same sweep | 21.9% against 22.0% (ff_cold) | 28.9% against 28.9% (ss_cold) | `model` |

The plots below come from the same run, drawn by `python3 doc/plots.py` from its spec folder. The output, gain and PAE against the input power of the `rf` runs:

![Output power, gain and PAE against input power](rf_sweep.png)

S11 and S21 of the `sp` runs, with the 902 to 928 MHz band shaded, and the Rollett K from 10 MHz to 10 GHz:

![S11 and S21 against frequency](sparameters.png)

![Rollett K against frequency](stability.png)

## Trim procedure

You trim each part once, at 27 C and 2.0 V on both supplies, with EN high and no RF:

1. Set code 8, measure the VDDPA current.
2. Set code 24, measure the VDDPA current.
3. Interpolate linearly to the 7.0 mA target, round to the nearest code and clamp it to 0 to 31.
4. Set that code and measure again to verify it.

Readings within 1% of each other mean that the DAC does not steer the current, and the procedure stops with an error, as it does on a missing reading. The code is then held in the application. The DAC gives 0.63 to 1.51 of the nominal replica current over codes 0 to 31, 2.9% a code.

In the CI run above the `trim` bench trimmed ten mismatch samples at each corner at 27 C and 2.0 V and then read the held code at the corner's own temperature and supply, and at ff, 2.2 V, 85 C. Untrimmed, at code 13, the forty parts of the four corners ran from -17.3% to +45.3% of the target (a spread of 62.6 points); trimmed, from -2.19% to +2.89% (a spread of 5.1 points), and the ten parts held at ff, 2.2 V, 85 C from +0.22% to +4.52%. The trimmed codes lie from 2 to 7 at ff_cold and from 8 to 20 at the other corners, so these parts keep two codes above the DAC's lowest. The lines below are the quiescent current at every code at each corner's own conditions, for the nominal part, from the `model` bench's tables; the circles are the trimmed parts and the crosses the same parts untrimmed.

![Quiescent VDDPA current against trim code, before and after trim](trim.png)

`make trim` runs the same procedure outside CI on ten fixed-seed mismatch samples at every corner, on the transistors (`TARGET=transistors`, the default) or on the envelope model (`TARGET=model`). On the model it first makes each part's quiescent-current table at the trim conditions and at the corner with the block simulation of the `model` bench, on the schematics, then reads the model in Verilator and reads the trimmed part again in Icarus Verilog, which must agree.

`make trim TARGET=model` at commit d6f2bfa (`runs/trim_model.txt`) gave, over the same forty parts with tables from the schematics: untrimmed -28.2% to +35.5% (63.6 points), trimmed -3.14% to +3.83% (7.0 points), and a worst trimmed part of 1.19%, 2.10%, 3.14% and 3.83% at tt, ss_hot, ss_cold and ff_cold.

## Envelope model

`model/pa_envelope.sv` is a real-number SystemVerilog model of the whole amplifier that runs in Icarus Verilog and Verilator. It takes the complex input envelope through the driver's and then the output stage's AM/AM and AM/PM tables to the complex output envelope, gives the quiescent currents from a table against the trim code, and gives the VDD and VDDPA supply currents, so that you can compute PAE. EN low sets the output and both currents to zero. VDDPA is an input: the output stage's limit scales with VDDPA less a 0.6 V knee, an estimate that was not compared with the transistors at any VDDPA other than the corner's own.

| Port | Type | Meaning |
|---|---|---|
| in_i, in_q | real input | complex input envelope, V peak of the 50 ohm wave that delivers the input power |
| en | input | enable |
| trim[4:0] | input | trim code |
| vddpa | real input | output-stage supply, V |
| out_i, out_q | real output | complex output envelope, V peak across the 50 ohm load |
| i_vddpa, i_vdd | real output | supply currents, A |

The model reads its tables at start from the folder given by the plusarg `+tables=FOLDER`: `driver.txt`, `stage.txt`, `iq.txt` and `conditions.txt`. The `model` bench writes them at each corner from transistor runs of the whole circuit in the application circuit: a power sweep at -30, -15, -12, -9, -6, -3 and 0 dBm available, 0.2 us a step, read at the output gate and the output at the code that the trim search sets, and beside it a run with RF off that steps the trim pins through every code, 0.2 us a code. Both use the trapezoidal rule, the sweep at 36 ps. Between rows the tables are interpolated linearly; below the first row the gain is held, and above the last the output amplitude is held.

The tables and the transistor P1dB that `model_p1db` compares come from the same sweep, so that row checks how the model is built (units, interpolation, the cascade of the two tables) and not a prediction away from its data. The model finds its P1dB on a 0.02 dB sweep of its own, and the transistors' P1dB is read from the seven steps of the sweep on a monotone cubic, as the `rf` bench reads its own. IMD3 is the model's: two equal tones 200 kHz apart, one 5 us period in 1000 samples, the tone level set by bisection to 4 dBm of total output, and the worse of the two third-order products against its own tone. A memoryless model gives both products the same level.

The testbench checks itself on tables with known answers each time it runs: straight-line tables give no compression and an IMD3 under -200 dBc, a cubic table gives the IMD3 and P1dB that its coefficients predict within 0.05 dB, and half the supply headroom lowers the P1dB by 6.02 dB. Run it yourself with:

    iverilog -g2012 -o pa_envelope_tb.vvp model/pa_envelope.sv model/pa_envelope_tb.sv
    vvp -n pa_envelope_tb.vvp +line=tests/cases/model_line +cubic=tests/cases/model_cubic +tables=FOLDER

where FOLDER holds the tables that a `model` run wrote (`build/signoff/ikastack/spec/model/CORNER/tables`). With `+read_code=N` it prints the quiescent currents at code N instead. A folder with `iq.txt` and `conditions.txt` alone gives the quiescent currents and refuses any RF input.

`make two_tone` checks the model's IMD3 against a transistor two-tone transient of the whole circuit at tt (extracted core, driver and bias as schematics), at the input that gives the model 4 dBm of total output, read over one 5 us period (`runs/two_tone.md`, run at commit d6f2bfa):

| Figure | Model | Transistors |
|---|---|---|
| Total output power | 4.00 dBm | 4.00 dBm |
| IMD3, lower product | -39.98 dBc | -40.88 dBc |
| IMD3, upper product | -39.98 dBc | -38.09 dBc |

The worse product of the transistors is 1.9 dB above the model's, within 2 dB. The transistors' products differ by 2.8 dB, which a memoryless model can't show; the cause of that asymmetry was not looked into.

## Limits of the figures

- Every figure is from simulation in ngspice with the kit's models, and none from silicon.
- The driver, the bias and the load protection are simulated as schematics with estimated wire loads, and only the core (output stack, replica and DAC) as extracted from its layout, with capacitance only.
- The shortest benches were run once at the crossings of the specification's ranges (ff at 85 C at both supply ends, ss at -20 C and 2.2 V, passives against transistors), on the extracted core: `startup`, `headroom`, `sp` and `function` met every row of those benches there (`runs/crossings`); `trim` and `rf` were not run there.
- The model's scaling with VDDPA was not compared with the transistors at any VDDPA but the corner's own, and the model has no memory, so it gives both third-order products the same level.
- Noise was not simulated.
