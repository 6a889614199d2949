# Design notes

Each entry is a design failure met while building the first cut: what failed, the cause and the fix.

## Output stack knee at ss_hot
With an hv cascode of 1050 um and VCASO at 0.78 VDD, an ideal-bias loadline sweep gave P1dB of 7.8 dBm at ss_hot and 1.8 V. The drain bottomed out at 0.8 V while the gain was already 1 dB down, because the hot hv device could not pass the peak current with its gate only 1.4 V above VSS. With the hv device at 1600 um and VCASO at 0.82 VDD the same sweep gave 10.7 dBm. VCASO now comes from the cascode string described below.

## Driver input device out of saturation
With VCASD at 0.58 VDD the driver lv drain sat at 0.17 V at tt, and the gain was low. VCASD is now the lower tap of the cascode string, and the driver cascode is 400 um wide, so that its Vgs leaves the lv drain near 0.35 V even at ss_hot.

## Rollett K of 0.42 in band
The first `sp` run gave K of 0.42 near 1 GHz. The output cascode gate was bypassed to VSS, the driver's ground, so the drain current coupled through the hv gate capacitance into the VSS bond wires and back to the driver source. With the VSS wires made ideal, K rose to 2. The 21 pF VCASO bypass now sits beside the output stack and returns to VSSPA, the output stage's own ground, and K stays near 2 at every corner.

## Input match at ss_hot
With the match set by the feedback resistor alone, S11 was -6.7 dB at ss_hot, because the input resistance follows 1/gm and rose to about 120 ohm. A 108 ohm rppd from RFIN to VSS now holds the match, and a larger feedback resistor (600 ohm) restores the voltage gain. S11 now meets its row with more than 6 dB to spare at ss_hot.

## RF sweep too slow
The first `rf` sweep ran at about 370 timepoints a second, so a 5.6 us sweep at 40 points a cycle would have taken 9 minutes. The DAC's 31 unit instances and their switches were half the devices. Each binary weight is now one device of 2^k unit fingers, which gives the same mismatch spread because the kit scales it with the whole gate area. The driver gate feed went from 20 to 5 kohm (60 ns), and the sweep now takes 15 steps of 0.15 us. The sweep runs in about 3 minutes at tt.

## Output Iq drifted with the supply after trim
With the cascode gates on a divider of VDD (VCASO at 0.82 VDD), a part trimmed at 27 C and 2.0 V read about 9% low at 1.8 V and 9% high at 2.2 V, because the output lv drain followed VCASO while the replica drain stayed near 0.58 V. A longer lv device did not help enough: L of 0.25 um still moved the current 4% for 0.1 V of drain. The cascode gates now come from an rppd string fed by a copy of the temperature-flat reference, over an hv diode at the cascode's quiescent density. After that change, the `trim` bench holds every corner and sample inside the 6% row.

## Trim readings had not settled
The first trim readings ramped the supply in 2 us and read the current at 3 us. The bias network had not settled at the ss corners (2% in 0.2 us), and the reading was refused. Each reading now starts from the operating point, as a part that has been powered for a while, and read the current from 1.3 to 1.5 us of the transient (now from 0.2 to 0.4 us, see "Trim readings waited at the operating point").

## Start-up slowed by the string source
The first cascode string source, a 400 um PMOS, hung its 5 pF gate on the flat reference's own PMOS gate. Its start-up current of about 0.5 uA then took microseconds to charge that node, and the `function` bench read 5.8 dBm at ss_hot 1.3 us after the enable edge. The string source now has its own PMOS diode, fed by an NMOS copy of the reference.

## Time step collapsed in the RF-mode devices
With `rfmode=1` on the signal-path devices, the `function` bench stopped with "timestep too small" about 0.35 us after the enable edge, at every setting of the integration method. The internal non-quasi-static nodes of the hv cascode's RF model jumped by volts between two time points. The signal-path devices now use the kit's standard model, which also runs faster.

## Time step stalled at each power step
A sudden change of the source amplitude at each step boundary stopped the transient with "timestep too small" at full drive. Each step now rises over 5 ns.

## Flat reference drifted with temperature
The first resistor mix came from the strong-inversion rule, mostly rsil with about 20% rppd, so that 1/(mu R^2) stays flat. IREF still fell 12% from -20 to 85 C at tt, and 19% with rsil alone, because the core runs in moderate inversion, where part of the current rises with temperature by itself. The mix was set by a temperature sweep instead: rsil 2.7 kohm in series with rppd 2.6 kohm. IREF reads 20.22, 20.04 and 20.27 uA at -20, 27 and 85 C.

## Divider taps settle slower than one tap alone
The two taps of the first divider were joined by 0.54 kohm, so both 21 pF capacitors acted almost in parallel and the time constant was 0.13 us rather than half that. The divider has since given way to the cascode string, and the VCASO capacitor sits at the output stack.

## P1dB at ss_hot against the lv stress at ff_cold
P1dB at ss_hot needs a high VCASO, because the hot, slow cascode needs a large Vgs at the current peak. The lv drain stress at ff_cold needs a low one, because at full output the cut-off cascode lets the lv drain rise to about VCASO. These settings were run with the `rf` bench:

| Attempt | VCASO at ss_hot, ff_cold | P1dB at ss_hot | lv_vmax_v at ff_cold |
|---|---|---|---|
| divider at 0.82 VDD, lv 350 um | 1.48 V, 1.80 V | 7.4 dBm | 1.80 V |
| string, hv diode plus 0.62 V, lv 350 um | 1.40 V, 1.42 V | 6.7 dBm | 1.22 V |
| string, hv diode plus 0.84 V, lv 350 um | 1.61 V, 1.66 V | 9.7 dBm | 1.69 V |
| as above, lv 448 um | 1.61 V, 1.66 V | 10.3 dBm | 1.73 V |

A 2 pF capacitor on the lv drain moved the stress by 0.01 V only, so it was taken out. A string made of an hv and an lv diode did not widen the spread of VCASO between ss and ff, because the reference current itself is 23% higher at ff. The design kept the last setting, with P1dB met at every corner and the lv stress open at ff_cold (1.73 V) and at ff, 2.2 V and 85 C (1.51 V). The cause of the stress turned out to be the cascode's gate resistance, described next.

## lv drain overshoot on the drain's rising edge
With the sweep taken to 0 dBm available, the `rf` bench read an lv_vmax_v of 1.98 V at ff_cold and 1.72 V at ff, 2.2 V and 85 C (schematic), against the specification's 1.5 V. The drain rises from about 0.4 to 2.7 V in 80 ps. On that edge the lv device turns off, and the lv drain rose to 1.82 V while VCASO sat at 1.54 V, so the cascode went on conducting with its outer gate 0.3 V below its source. The cause is in the kit's hv model, which puts a fixed gate resistance (RGO, 35 ohm) in series with every device, whatever its width. An AC run of one 1600 um device read 35 to 36 ohm at its gate for 100, 200 and 400 fingers. On the drain edge the cascode's gate capacitance to the drain and channel draws about 35 mA through that resistance, and a probe run at ff_cold, 0 dBm, saved the model's inner gate node: it peaked at 2.76 V, up to 1.26 V above VCASO. A larger VCASO bypass or a sink on the lv drain can't reach a node behind that resistance.

The cascode is now ten devices of 160 um, each with its own gate feed, which leaves 3.5 ohm of gate resistance in all. The drawn core must keep them as ten devices with their own gate contacts, because one merged device brings the 35 ohm back into the extracted netlist. Probe runs of the `rf` deck cut to its last four steps (-3 to 0 dBm available, code 4, ff_cold, schematic), with the same total width split into more devices, gave:

| Cascode devices | lv drain-source peak | lv drain-gate peak | Output at 0 dBm available |
|---|---|---|---|
| 1 of 1600 um | 1.98 V | 1.81 V | 16.7 dBm |
| 2 of 800 um | 1.51 V | 1.41 V | 17.1 dBm |
| 4 of 400 um | 1.21 V | 1.37 V | 17.2 dBm |
| 5 of 320 um | 1.15 V | 1.36 V | 17.2 dBm |
| 10 of 160 um | 1.15 V | 1.36 V | 17.3 dBm |
| 20 of 80 um | 1.15 V | 1.36 V | 17.3 dBm |

The peak stops falling at five devices, and ten leave margin for the wiring. The whole `rf` bench gave, from the schematic:

| Cascode devices | lv_vmax_v, ff_cold | lv_vmax_v, ff, 2.2 V, 85 C | P1dB, ss_hot | PAE, ff, 2.2 V, 85 C | Small-signal gain, ff_cold |
|---|---|---|---|---|---|
| 1 of 1600 um | 1.98 V | 1.72 V | 10.5 dBm | 20.1% | 24.4 dB |
| 10 of 160 um | 1.35 V | 1.35 V | 12.0 dBm | 20.2% | 24.4 dB |

The largest lv pair is now drain to gate, because the lv gate swings to -0.35 V at full drive. The drain-source peak is 1.15 V. The hv gate oxide sees at most 2.69 V and the hv drain 4.44 V at ff_cold, against the 3.3 V and 5.3 V of the SG13G2 process specification (section 2.4, HV-NMOS). With the time step halved to 13.5 ps, the `rf` bench at ff_cold read 1.351 V against 1.354 V at 27 ps, so the bench resolves the edge. That run took 230 s of analysis against 148 s. The hv figures moved more (2.76 V on the gate, 4.52 V on the drain), and h2_dbc moved from -26.6 to -32.1 dBc, so the 27 ps step does not resolve the second harmonic.

The cascode gate resistance also damped the loop at high frequency. The least Rollett K from the `sp` bench fell from 1.81 to 1.44 at ff_cold and from 1.96 to 1.47 at ss_cold, near 8.9 GHz, and a sweep of 401 points from 6 to 10 GHz read no lower value (1.42 and 1.47).

## Function window not fully settled
A check of the `function` bench with a second window, 0.2 us before the measured one, read 0.06 dB less output at tt and 0.22 dB less at ss_hot, and the supply current was still rising. The output power was still climbing 1.3 us after the enable edge, so the figure that the row judged was on the low side. The slow node was the driver gate bias (next note). The window now ends 2 us after the enable edge, and the bench prints the same window read 0.5 us earlier and the turn-on time.

## Driver gate bias settled in half a microsecond
The driver gate was fed through 5 kohm from a replica diode of about 1.3 kohm, and it carried the 6 pF feedback block to the driver drain. Below a few MHz the driver has a voltage gain of about 11.5, so the block acted as about 75 pF and the gate settled with about 0.5 us. The `function` output was still rising 1.3 us after the enable edge, and each 0.15 us step of the `rf` sweep was a third of a time constant. The feed is now 1 kohm from a replica of twice the current (100 uA, 0.65 kohm), the feedback block is 1.5 pF, and the replica feed of the output gate is 2.5 kohm. A probe run at tt (function deck, -5 dBm then 0 dBm) gave 24 ns at the driver gate and 36 ns at the output gate after a 5 dB power step, and the `rf` steps are now 0.2 us long. Small-signal gain fell about 1.2 dB at tt and ss_hot.

## Driver bias fell at full drive
With the 1 kohm feed, the RF at the driver gate reached the replica diode, which rectified it. The driver gate fell 54 mV at 0 dBm available, and the output at 0 dBm fell 0.2 dB. A 3 pF bypass on the replica diode now holds the shift under 1 mV.

## Rollett K under 1 with coupled ground wires
With neighbouring bond wires coupled (k of 0.4), the `sp` bench read K of 0.98 at ss_cold near 500 MHz (schematic, two VSS wires, 21 pF VCASO bypass). Two coupled VSS wires act as 0.7 nH rather than 0.5 nH, and the last VSS wire also couples to the first VSSPA wire, so the output-stage current reaches the driver's ground. With the couplings taken out K was 1.54, and with the VSS-to-VSSPA coupling alone taken out 1.13. A third VSS pad brings K back to 1.53 at ss_cold with every coupling in place. The VCASO bypass was then cut from 21 to 10 pF, so that the cascode string settles in under 0.1 us, and K reads 1.69 or more at the four corners. The lv peak at ff_cold rose from 1.35 to 1.43 V with the smaller bypass. A probe run of the function deck at tt then gave a time constant of 90 ns at VCASO after the enable edge, down from 135 ns with 21 pF.

## Held trim code drifted at ss_cold
A part trimmed at 27 C and 2.0 V lost up to 4.9% of its quiescent current when held at ss_cold, and the `trim` bench read 5.40% at ss_cold, sample 7, against the 6% row (schematic, `signoff sim` of `trim` at the four corners on the previous core). The `trim_drift` bench at ss_cold, code 16, split the 4.15% of drift into IREF -1.53%, the DAC -0.14% and the replica-to-stack ratio -2.53% (schematic, previous core). The replica was an lv diode, so its drain sat at its own gate voltage: 46 mV under the output lv drain at the trim reading, 3 mV under it at ss_cold, and 218 mV under it at ff. The replica now has its own hv cascode on VCASO at the output cascode's density, four of its 200 fingers, so that both lv drains sit at VCASO less the same hv Vgs. The cascode needs its drain above the replica gate, so the replica gate hangs 0.34 V under the DAC output on an 8.4 kohm rppd. The rppd carries 40 uA from a source of DAC unit fingers above and an NMOS copy below, so the whole DAC current still reaches the replica. A first version took the shift current from the DAC through a second lv diode, and the mismatch spread of the untrimmed current at tt rose from 6.3% to 10.8% over ten samples (schematic, an operating-point probe of `pa_bias` and `pa_core`), so the shift current now has its own source. After the change `trim_drift` reads, at ss_cold, IREF -1.52%, DAC -0.13% and ratio -0.37%, -2.01% in all, and the lv drains stay within 26 mV of each other at ss and 41 mV at ff (schematic, run `build/sim_trim_drift_final`). The `trim` bench reads 1.25%, 1.92%, 3.56% and 3.36% at tt, ss_hot, ss_cold and ff_cold (schematic, `signoff sim` of `trim`, run `build/sim_trim_all`), against 1.48%, 3.01%, 5.40% and 1.62% before. ff_cold rose, because the old ratio drift of -0.79% there had hidden the rise of IREF, +2.77% from 27 C and 2.0 V to -20 C and 2.2 V (schematic, `trim_drift`). The rest of the drift is IREF's own supply dependence in `pa_bias`: its flat core moves about 1.4% for 0.2 V of supply at ss, and its output sink's drain follows VDD less the DAC diode's Vsg.

## Trim DAC range wider than needed
The DAC gave 0.55 to 1.6 times the nominal current over codes 0 to 31, an LSB of 3.4%, and the parts used codes 1 to 24 (schematic, `trim` on the previous core). With the cascoded replica the replica-to-stack ratio no longer moves with process: 50.9 at tt, 50.8 at ss and 51.3 at ff at the trim reading, against 53.9, 51.4 and 56.3 before (schematic, operating-point probe), so the parts need less range. A first try at 0.67 to 1.31 put the ss parts at exact codes up to 30.6 of 31, with no margin, because the tt parts alone still span ten codes (schematic, `make trim`). The DAC now gives 0.62 to 1.36, 2.4% a code, and the parts use codes 3 to 28 (schematic, run `build/sim_trim_all`). The unit is one hv PMOS finger of 7 um by 2 um: the diode is 6 fingers, the base 26, the weights 1, 2, 4, 8 and 16, and each shift source 12. Halving the LSB needs a narrower untrimmed spread first, from the mismatch of IREF and of the two-finger replica.

## RF on the replica gate
With the cascoded replica the `function` bench read 14.20 dBm at tt against 14.73 dBm before, and the supply current under drive fell from 32.8 to 30.3 mA (schematic). The replica gate had been a diode node of about 250 ohm; now it is a high-impedance node, and the RF on the output gate reached it through the 5 kohm feed and pulled the bias down. A 2 pF cap_cmim from the replica gate to VSSPA held it, and the bench read 14.80 dBm (schematic, `signoff sim` of `function` at tt). With the feed cut to 2.5 kohm for settling, the bypass is now 4 pF, which keeps the same share of the gate swing.

## Start-up stalled with the cascoded replica
The `startup` bench stopped with "timestep too small" as the supply ramp passed 1 V at -20 C, in four of its eight runs. VCASO was still near 0 V, so the replica cascode was off and the DAC current had no path. A weak hv device (1 um by 20 um, gate on VDD) around the replica cascode now gives it one; it carries 0.4 to 0.5 uA in operation, 0.3% of the replica current, which the replica lv device still sees (schematic, `trim_drift`). One run still stalled with the default tolerance, and the bench now runs at `reltol=1e-4`, where all eight runs read an `iref_ratio` of 1 (schematic). The `headroom` bench also needed more DC iterations (`itl1=1000`), because the disabled knee core leaves the shift mirror on leakage alone at ss_cold.

## K below zero on the extracted core
The extracted core is simulated finger by finger, so each finger of the cascode has the model's 35 ohm gate resistance and the 200 fingers together almost none. A first drawing of the core, with the cascode as one device, read K of -2.1 at tt and -1.6 to -2.5 at the other corners in the `sp` bench on the extracted netlist (2.2 at tt on the schematic). Each of the ten cascode devices now has its own 35 ohm rsil gate stopper, which leaves about 3.7 ohm in all once extracted. A schematic in which each device was split into its 20 single fingers, as the extraction simulates it, read K of 1.38 or more at the four corners (`sp`, schematic). On the schematic itself, where each device keeps the model's 35 ohm as well, K reads 1.43 or more and the lv peak at ff_cold is 1.38 V (`sp` and `rf`, schematic).

The drawing with the ten stoppers, 10 fingers of 16 um a device, still read K of 0.049 at tt and -0.116 at ff_cold on the extracted core (`sp`, extracted). Besides the gate resistance, the extraction adds wiring capacitance from DRAIN to MID, which the single-finger schematic lacked: 255 fF with the drain plate on Metal3 over the MID strips, and 231 fF with it lifted to Metal4, where K reads 0.23 at tt and 0.026 at ff_cold (`sp`, extracted). Taking that one capacitor out of a copy of the tt deck gave 1.27, and stoppers of four times the length (l=35.2u) in copies of the four corners' decks gave 1.22 or more (trial on the extracted netlist).

## PAE at ff, 2.2 V and 85 C down to its limit
With the cascoded replica and its level shift, the row pae_hot read 20.02% against 20% (`rf` at ff_cold and 85 C, schematic). The driver takes most of the DC power that does not reach the output, and its constant-gm bias rises with temperature. Its replica is now 5.3 um, which cuts the driver current by about a tenth. pae_hot reads 20.48%, and the least gain over the corners is still 21.8 dB at ss_hot (schematic).

## Start-up run stalled at -20 C
The `startup` bench stopped with "timestep too small" at tt and -20 C as the supply ramp passed 0.98 V, with the time step left free up to 5 us. With the step held to 1 us, or with gmin at 1e-10, the run finished with an iref_ratio of 1. The bench now holds the step to 1 us. The planted start-up fault could catch nothing while the clean run failed.
The first clean CI run then showed the planted start-up fault stalling the same way at ff and 85 C near 0.6 V of supply, so the fault was not caught, and the step is now held to 0.5 us. With 0.5 us the faulted run at ff and 85 C finishes (the reference starts there by leakage), and the clean bench reads 1 in all eight runs.

## Trim range too narrow for a new mismatch draw
Each added device moves the fixed-seed mismatch draws, and after the gate stoppers a new draw put ss_cold sample 2 at exact code 33.5, past the DAC's last code, so `trim` read 7.53% at ss_cold against the 6% row (schematic, `signoff run`). The exact codes of that draw ran from 5.1 to 33.5, against 3.3 to 28.4 in the draw before. The reference sink now draws 24 uA into a diode of six unit fingers, so the unit carries 4 uA, and the base is 22 units. (A five-finger diode at 20 uA gave the same unit, but its odd finger count left a notch in the drawn DAC rows that broke the NBL.b spacing rule.) Codes 0 to 31 give 0.63 to 1.51 of the target, 2.9% a code, and the same samples then fall at codes 3.9 to 27.5, with `trim` at 4.46% at ff_cold and 3.15% at ss_cold (schematic, `signoff sim` of `trim` at ss_cold and ff_cold).

## Start-up fault not caught
With the flat reference's start-up load given the wrong enable, the `startup` bench stopped with an error instead of a low ratio: the copy started by an initial condition also fell back to zero current at -20 C, so there was no started current to compare with. The bench now also draws 5 uA from each reference's PMOS gate for the first 20 us of the started copy, and under the fault it reads an iref_ratio of 1.2e-7 at tt and -20 C, while the clean design reads 1 in all eight runs (schematic).

## Extracted core unstable
On the extracted core the `sp` bench reads K of 0.22 at tt, 0.46 at ss_hot, 0.41 at ss_cold and 0.019 at ff_cold, with |S22| above 1 from about 5.6 to 6.7 GHz, near the resonance of the drain node with the 1 nH VDDPA wire (extracted, ten 35 ohm gate stoppers). The extraction simulates each cascode finger with its own model gate resistance, so a device behind its stopper has about 38 ohm of gate resistance instead of 70 ohm on the schematic, and the wiring adds 231 fF from DRAIN to MID. Trials on copies of the extracted decks at ff_cold gave: a 20 pF VCASO bypass, K of -0.51; 30 pF, -0.67; one 5 pF piece, 0.47; a 5 ohm rsil in series with the bypass, 0.75; stoppers of 70 ohm, 0.32; 140 ohm, 1.10 to 1.22; 1.5 pF from DRAIN to VSSPA alone, 1.10; 1.5 pF with 140 ohm stoppers and a 10 nH choke, 1.22 at ff_cold and 1.44 to 1.56 at the other corners. That last trial's `rf` runs read an lv peak of 1.54 V at ff, 2.2 V and 85 C, against the specification's 1.5 V, and a P1dB of 11.3 dBm at ss_hot.

The fix damps the drain node and leaves the cascode gate as it was. Trials on copies of the four corners' extracted `sp` decks, least K over the corners (always at ff_cold):

| Added from DRAIN to VSSPA | Least K |
|---|---|
| 1.0 pF | 0.97 |
| 1.5 pF | 1.16 |
| 2.5 pF | 1.16 |
| 2 pF in series with 30 ohm | 1.43 |
| 0.7 pF in series with 40 ohm | 1.41 |
| 0.2 pF in series with 100 ohm | 1.39 |
| 0.15 pF in series with 150 ohm | 1.36 |

A plain capacitor only moves the resonance, while a resistor in series damps it, and a small capacitor is enough: the 6 GHz loop has little gain to spare. The core now has a series snubber of 0.2 pF (cmim) and 95 ohm (rsil) from DRAIN to VSSPA, drawn left of the VCASO bypass, whose conductance at 915 MHz takes about 0.7% of the output power (by hand from its impedance). With the snubber's two kit devices added to a copy of the extracted netlist, the `rf` trial read an lv peak of 1.39 V at ff_cold and 1.41 V at ff, 2.2 V and 85 C, PAE of 21.9% and 20.6% there, and P1dB of 11.8 dBm at ss_hot. The sign-off rows now simulate the extracted core.

## Feed headroom read 0.14 V at ss_cold
With the drain snubber added, `headroom` read 0.136 V at ss_cold on the extracted core and 0.068 V on the schematic, against 0.49 V before. The circuit had not changed at DC. One point of a sweep had failed its 50 iterations and fallen back to a transient operating point, which left it 0.7% off (the IREF sweep's point at 50 mV, the one that sets the slope of the knee line). The bench now gives sweep points the same 1000 iterations as the operating point (`itl2`), no point falls back, and the figure reads 0.486 V at ss_cold on both netlists (`signoff sim` of `headroom`).

## CI time on the extracted core
The extracted core has 277 transistors against 45 in the core schematic, and one run of `rf` took about 1050 s and of `function` about 800 s (extracted, `signoff run` with six runs at a time and two more runs of another job on the machine). ngspice caps the time step at the print step, so the `function` run took the 2 us supply ramp at 50 ps as well, about a quarter of its time. The ramp and the disabled hold are now their own run with a 1 ns step and RF off, and the enable edge and the output window a second run from the disabled state with the supplies up. At tt and ss_hot the output and the turn-on time were unchanged (15.316 and 13.145 dBm; 0.557 and 0.689 us), and the run took 150 s against 205 s (schematic). signoff starts the runs in the order of the rows, whatever the order of the benches, so the `rf` run at ff, 2.2 V and 85 C (rows `lv_stress_hot` and `pae_hot`, which come last) waited behind every short run and started 23 minutes into CI, which then took 44 minutes (five other ngspice runs of trials shared the machine for part of it). A 40 ps cap on the `rf` time step instead of 27 ps cut its time by only about 12% and moved the small-signal gain by 0.07 dB and h2 by 4 dB (schematic, ff_cold), so the step stays at 27 ps. `.ci/run` now gives signoff three runs a core, so that the long runs overlap, and CI took 21.5 and 23 minutes in two clean clones (9f06319 and e21d984).

## Start-up run stopped on the schematic at tt and -20 C
After the drain snubber was added, the `startup` bench on the schematic of all three cells stopped at tt and -20 C with "Timestep too small" at 491 us of the 1 ms ramp, at the node vdd_ramped of the bench's ramped copy (`signoff sim ... --schematic`, run `build/s_full2`). The other seven runs read a ratio of 1, and on the extracted core, which the sign-off simulates, all eight runs read 1.

The cause was in the start-up kicks of both references, not in a node of the schematic: the schematic and the extracted core have the same nets, and the extracted core stopped in the same way at 492.1 us with reltol=1e-3. Each kick ran from the PMOS gate to the NMOS diode's gate, so its gate drive was VDD less that diode's Vgs, and it fired only once VDD passed about two thresholds. At tt and -20 C the flat reference stayed at a few nanoamperes up to 0.98 V of supply, and the constant-gm reference up to 1.10 V. Once running, both hold on a falling supply down to about 0.65 V: a copy of the bench with the supply falling from 2.0 to 0.6 V read IREF of 11.7 uA at 0.98 V and 0.45 uA at 0.70 V, against 3.7 nA at 0.98 V on the rising ramp. The ramp thus crossed a range with two states, and each reference jumped from off to its running current. Before the jump, the flat reference's current grew with a time constant that fell from 10 us at 480 us to 0.36 us at 492 us (a copy with the step held to 20 ns), and the stops fell near where it passed the bench's 0.5 us step. The stop then hung on the solver's path, not on a circuit node: of twelve copies of the tt, -20 C deck (step held to 0.25, 0.45, 0.5, 0.55, 0.6 or 1 us, gear or trapezoidal), two stopped at reltol=1e-4 and five at reltol=1e-3, all between 491.3 and 492.7 us, and a 1 fF capacitor on a node of the disabled copy let the stopped run finish. The earlier stops near 1 V at -20 C, in the two notes above on start-up stalls, fell at the same point of the ramp.

Each kick's source is now on VSS, so that the kick pulls the PMOS gates down once VDD passes one threshold. At tt and -20 C both references now start at 0.63 V, and the flat reference then follows its running current up the ramp (0.45 uA at 0.70 V and 6.8 uA at 0.90 V, as on the falling supply). All twenty-four copies above finish with a ratio of 1, and so do four extracted copies at reltol=1e-3 with the step held to 0.45 to 0.6 us, of which the unchanged design stopped in one. Once the core runs, the kick's gate sits near 10 mV at tt and -20 C, and IREF, IDRV, VCASO and VCASD after the ramp read as before at every corner. `signoff sim signoff/ikastack.toml startup --corner C --schematic`, and without `--schematic` for the extracted core, for C of tt, ss_hot, ss_cold and ff_cold, each at -20 and 85 C: all sixteen runs read an iref_ratio of 1 (ss_hot and ss_cold are the same runs, at the row's temperatures). `startup` at the five crossings of `bench/crossings.toml` also reads 1 (schematic). `function`, `idle` and `headroom` at tt and ss_cold read the same rows as before (schematic), and the turn-on time fell from 0.557 to 0.503 us at tt and from 0.710 to 0.557 us at ss_cold. The planted start-up fault's patch now carries the new kick line as its context. On a patched copy, `startup` reads 2.8e-8 at tt, -5.0e-9 at ss_hot and 2.7e-7 at ff_cold at -20 C on the schematic, and 5.8e-8, 2.5e-8 and 2.6e-7 on the extracted core; at 85 C it reads 1, as the reference starts there by leakage.

## Planted model fault not caught on the extracted core
The first planted fault for the model drew the replica bypass at a tenth of its side (0.04 pF instead of 4 pF). A trial on the schematic at tt read an IMD3 of -28.1 dBc against -40.0 dBc for the clean design, but the `model` bench on the extracted core read -37.8 dBc, so the row would not have caught it. The extracted replica gate carries about 60 fF of wiring to VSSPA and ENB, which the schematic lacks, and that alone holds back most of the RF from the feed. The IMD3 at 4 dBm output also moved little under other slips in the driver and the bias (schematic trials at tt, the model's two-tone on the table of each run): the IDRV source at a quarter, -34.1 dBc; at half, -38.3; the driver replica at twice its width, -37.4; the IREF sink at half, -35.9; the replica feed at a tenth, -40.2; the cascode string's upper resistor at a tenth, -43.7. The planted fault is now the IREF sink at a quarter of its width, which leaves the DAC short of the target at code 31, so the stage idles near 3.4 mA: -25.9 dBc on the schematic and -25.9 dBc on the extracted core (`signoff sim` of `model` at tt on a patched copy).

## CI time with the model bench
The first clean CI run with the `model` bench took 42 minutes 52 s (commit d1b96a5, with a transistor two-tone run and the trim on the model sharing the machine). Its faults check alone took 790 s after the rows, because the planted model fault reruns one `model` run of about 11 minutes, which ran its trim search, 15 sweep steps and the quiescent currents in one ngspice run. The sweep now runs as three ngspice runs of five steps at once, each from its own trim search, beside the quiescent run: at tt the ngspice runs of one `model` run took 297 s, against about 630 s before (extracted, `signoff sim`, wall time with other jobs on the machine), and its figures moved by under 0.02 dB (imd3_dbc -40.00 against -39.98 dBc). Read step by step, though, the first step of the second and third parts, taken straight from RF off, read 0.019 and 0.028 dB less gain and 0.2% and 0.45% less VDDPA current than in one run, because the bias had not settled from so large a step; every other step agreed within 0.003 dB. A later part now first holds the level before it for one unmeasured step, and every step then agreed with the single run within 0.004 dB of gain and 0.2% of VDDPA current (tt, extracted, clean CI run at 09a9305), which also took 35 minutes 28 s. The next clean CI run took 35 minutes 8 s with the faults check at 375 s (commit 82732f2), still over the 30 minutes that CI aims at.

## Two-tone run stopped at its trim search
The first `make two_tone` run stopped before its transient with "no such vector as 'i(vvddpa)'", because `bench/two_tone.spice` saved only the RF nodes and the trim search reads the VDDPA supply current. The failed record was committed as `runs/two_tone.md` at c842aea. The deck now saves both supply currents, and the second run read an IMD3 of -38.09 dBc at tt, with the window 0.5 us earlier within 0.001 dB.

## Model tables unreadable in Debian's Icarus Verilog
With Debian's Icarus Verilog 12 the testbench stopped at start with "$fgets's first argument must be a reg", because Icarus 12 reads a line only into a vector, not into a string (Icarus 13 takes both). The model now reads every table line into a 512-character vector and turns it into a string, and stops on a longer line. The model's tests pass with Icarus 12 and Verilator 5.032 from Debian, as with Icarus 13 and Verilator 5.046.

## Operating point by transient fallback
signoff noted that the operating point of the `rf` bench converged only by ngspice's transient fallback. Copies of the `idle` and `rf` decks that run only the three operating points of the trim search and the held code (`signoff sim` decks, extracted and schematic, at the four corners) showed that Newton's iteration from all nodes at zero converged at no corner: the matrix went singular and the node voltages to NaN. gmin stepping carried every operating point, and on the held code at ss_cold it stopped near 3.7e-7 S (extracted in `rf`, schematic in `idle`), and source stepping failed too. With 2.6 Mohm from every node to ground (ngspice's `rshunt`, about that gmin) the flat reference held a second state, flat_ngate at 0.54 V instead of 0.87 V, because its kick load passes about 0.2 uA and lifts the kick gate only 0.07 V above the core's gate; with 10 Mohm that state was gone. The circuit itself has one bias state, and the fallback reached it (within 1 uV of the schematic's gmin stepping), except for a floating metal piece of the extracted core that the transient left at 0.2 V instead of 0 V. The fixture now gives `.nodeset` hints at the settled bias of tt, in volts from VSS or from VDD, or at the unpowered or disabled state when the supplies or EN start low. Every operating point then converges by direct iteration, at the four corners, the five crossings and ff at 85 C, on both netlists, and still does with every hint 10% higher; 10% lower, the held code at ss_cold falls back to gmin stepping, which completes. The operating point matches the end of a 1.5 us transient with RF off, started from it or from a supply ramp, within 0.5 mV at VCASO, VCASD, the output gate, IREF and IDRV. `idle`, `headroom` and `sp` read as before at the four corners; `sp` now takes its operating point at a reltol of 1e-4, because the direct iteration had stopped 0.5 mV short of the bias at ff_cold and moved the gain by 0.02 dB. The `rf` and `function` benches were not run in full; a copy of `rf` with a 20 ns sweep converged directly at every corner, and the two operating points of `function` (supplies at zero, then EN low) read as before within 1 uV.

## lv drain rise with EN low on the extracted core
`lv_disabled_max_v` read 0.182 V at ff_cold on the extracted core against 0.028 V on the schematic. The decks of `signoff sim signoff/ikastack.toml function --corner ff_cold`, extracted and with `--schematic`, were copied, cut after the first transient (the 2 us ramp to 2.2 V with EN low, RF off) and run with every node saved. The pair is the output lv device's drain to source: output_ds reads 0.182 V at 2.00 us, the end of the ramp, and output_dg 0.178 V at 2.14 us, once the output gate has reached VSS. Until VDD passes about 0.95 V, 0.87 us into the ramp, ENB is too low to hold the output gate, which follows the supply to 0.42 V and keeps MID at VSSPA. Then the gate falls, both output devices are off and MID floats. On the extracted core it follows the drain at 0.16 V per volt, through the 231 fF of wiring from DRAIN to MID (the ratio puts about 1.4 pF on MID in all), stands at 0.18 V when the ramp ends and then sinks by leakage (0.173 V at 3.5 us). On the schematic MID stays 18 to 25 mV below VSSPA, and the largest pair is the driver's drain to source at 0.028 V. With the DRAIN to MID capacitor taken out of a copy of the extracted netlist, output_ds read 0.026 V, as on the schematic. The rise grows with the part of the ramp after ENB takes hold, so it is largest at 2.2 V and cold, where leakage takes least back. Nothing needs mending: by the same ratio, a step of the whole 2.2 V on VDDPA with EN low would lift MID by about 0.35 V (an estimate, not run), far under the 1.5 V limit.

## Output power and second harmonic under-resolved at 27 ps
The `rf` sweep ran Gear's rule at 27 ps. Short runs from copies of its deck at ff_cold (extracted, one level held for 0.2 us, read over the last 10 cycles) gave, at 27, 13.5, 6.75 and 3.4 ps: at -13 dBm available, output 10.611, 10.662, 10.686 and 10.814 dBm and h2 -26.3, -31.9, -32.6 and -32.6 dBc; at 0 dBm, h2 -32.6, -36.5, -37.2 and -37.2 dBc. Halving the step moved the output by 0.05 dB and h2 by 5.6 dB, so neither held at 27 ps; the hv gate peak moved by 0.007 V and the lv peak by 0.002 V. Gear's rule damps the carrier and, more, the high-Q trap at the second harmonic. With the trapezoidal rule the same runs read 10.666, 10.672 and 10.694 dBm and -32.3, -32.7 and -32.6 dBc at 27, 13.5 and 6.75 ps, and the lv and hv peaks moved by under 0.004 V. The `rf`, `function` and `model` benches now use the trapezoidal rule; h2 is read in a run of its own at 13.5 ps. At 3.4 ps Gear's rule read the output 0.13 dB above 6.75 ps while the settling windows before it agreed, a drift of the rectified bias over the 59,000 points of the run that was not looked into further.

## Function output read 0.12 dB low
The `function` bench ran Gear's rule at 50 ps. At tt and -5 dBm available a held level read 15.239 dBm against 15.363 dBm with the trapezoidal rule at 27 ps and 13.5 ps (copies of the `rf` deck, extracted). The bench now runs the trapezoidal rule at 36 ps, where the output reads within 0.004 dB of 18 ps (`runs/time_step_function_tt.md`).

## Trapezoidal rule too coarse at 45 and 54 ps
At 45 and 54 ps the trapezoidal rule read the lv peak at 0 dBm and ff_cold as 1.466 and 1.432 V against 1.397 V at 27 ps, and h2 0.5 to 4 dB off, while the output moved by under 0.05 dB (copies of the `rf` deck, extracted). The sweep stays at 27 ps, and only the `function` and `model` runs, which read the fundamental alone, take 36 ps.

## Power steps settle with about 40 ns
Read in windows of 10 cycles, each 1 dB step of the first `rf` sweep reached its final output within 0.02 dB only after 120 to 150 ns, and its gain dipped by up to 0.28 dB right after the step (tt, extracted, 0.2 us steps). The dip decays with 35 to 47 ns, the output gate's bias pumping up with the drive. Shorter steps would read the output low, so the sweep keeps 0.2 us a step and takes fewer levels instead: 3 dB apart above the small-signal level, read between steps on a monotone cubic. On the 1 dB sweep (Gear's rule), the levels -19, -15, -12, -9, -6, -3 and 0 dBm alone moved P1dB by 0.010 dB and PAE by 0.005 points against the cubic through all 20 levels, where straight lines between levels 2 dB apart had moved them by 0.08 dB and 0.2 points.

## Held level in the rf source
ngspice refused `pwl(time, ...)` in the `rf` source with parameter expressions as its points, and a source expression of the form `{holding*hold_dbm} + {1 - holding}*v(level)` read a constant 1 dBm whatever the level. The level now comes from a PWL voltage source whose points are `{held(level)}`, a function that returns `hold_dbm` while `holding` is set.

## Trim readings waited at the operating point
The `trim` bench took 199 CPU-seconds at tt and 272 at ss_cold for ten samples (extracted, `signoff sim` of `trim`, `-j 2`), and about 70% of a reading's CPU time went into the time points of its 1.5 us transient (2.35 of 3.33 s at tt, code 8). A reading starts from the operating point, and a probe run at each corner (one sample, codes 0, 13 and 31, extracted) showed that the VDDPA current stays at its operating-point value: to the seven printed digits in eleven runs, and within 0.01% at ss_cold, code 0. The settle check's two 0.2 us windows now run from 0 to 0.2 and 0.2 to 0.4 us, with the same 1% tolerance. At tt and ss_cold every reading, code and figure stayed the same to the last printed digit, and the bench took 81 and 160 CPU-seconds (`runs/trim_cost.md`). All readings of a sample in one ngspice run were tried as well and dropped: a transient after `alter` without `reset` does not start from its own operating point (its initial solution split the current unevenly over the parallel ground wires, and the same code read 6.010 mA at 20 ns against 5.974 mA, ss_cold sample 7, extracted), and `reset` costs 0.5 CPU-seconds against 0.73 for a new ngspice run. What is left of a reading is the start of ngspice (about 0.7 s), the operating point and 200 time points; at ss_cold the operating point sometimes needs a transient operating point after gmin and source stepping fail, and such a reading takes about 10 to 13 s.

## Start-up bench took a quarter of the ngspice time
In the first CI run with the shorter sweeps, the eight `startup` runs took about a quarter of the ngspice time, because each held three copies of the bias with an extracted core apiece (ramped, started by an initial condition, and disabled) through the whole 1.2 ms ramp at 0.5 us. The disabled copy, which no row read, is gone, and the other two run one after the other in the same deck (`.if` on a parameter, then `alterparam` and `reset`), the started copy for 0.2 ms only. At tt each run now takes about 12 s of wall time on a quiet machine, and reads an iref_ratio of 1 at -20 and 85 C; the planted start-up fault still reads 3.9e-8 at -20 C (`signoff sim` of `startup` at tt, extracted).

## ngspice's analysis time is wall time
ngspice's `rusage` analysis time grew about twofold when sixteen copies of one deck ran at once on the eight cores, while their user time grew by under a fifth. It is wall time, so it measures the load of the machine as much as the run. The benches now print each ngspice run's own user and system time from `/proc` (`bench/cpu_time.sh`), and the budget table reads that.

## CI still over its budget
With seven `rf` levels, seven `model` levels and 1.35 us of RF in `function`, `.ci/run` took 114.5 CPU-minutes and 20 min 10 s at 56689fd, against 193 and 35 for the first release and a budget of 100 and 20. The run before it, with eight `model` levels, 1.5 us of RF and three sign-off runs a core, took about 104 CPU-minutes and 18 min 8 s, so the CPU time of the same benches varies by about a tenth between runs on this machine. The RF benches take about 85 of the 97 ngspice minutes: each sweep step must last 0.2 us for the output gate bias to follow it, and a time point of the extracted core costs 4 to 7 ms of CPU time, more when every core is busy. The `rf` bench's own h2 run at 13.5 ps is about a fifth of it.
The next run, at 8f02549 with three sign-off runs a core again and no other change to the benches, took 87.1 CPU-minutes and 14 min 43 s, with every bench's CPU time about a fifth lower than at 56689fd (README, budget table). The cause of that spread between runs on the same machine was not found.

## Sweep level read past the end of the run
A variant of the `rf` deck stopped with "measure level_dbm find(AT): out of interval", because it read each step's level at the end of its window, and the last window's end, computed from the step time, fell just beyond the run's last point. The deck now reads the level at the start of the window, which every run reaches.

## CI took twice the CPU time on another machine
In a clean clone at db5519d with an empty HOME, `.ci/run` took 195.9 CPU-minutes and 32 min 22 s on the machine of a later session, against 87.1 and 14 min 43 s at 8f02549, whose benches are the same. Every bench's CPU time a point was about 2.2 times as large (rf 11.7 ms against 5.1 ms). On that machine the `function` deck at tt took 342.6 CPU-seconds alone (`signoff sim`, nothing else running) and 546 s a run in CI, and a CPU-bound Python loop took 7.6 s alone and 10.3 to 11.3 s with eight or sixteen copies at once: the machine's cores slow each other down when all are busy, by about 40% for the loop and 60% for ngspice, although it reports one thread a core. CPU-minutes from different machines, or from different loads, can't be compared; the budget table gives the CPU time a point of each bench, so that you price a run on the machine at hand.

## Longer steps saved no CPU time
At 54 ps the `function` run at ff_cold took 407 CPU-seconds against 406 s at 36 ps and 545 s at 27 ps, and read the output 0.010 dB above 27 ps (`runs/time_step_function_ff_cold.md`). The step control took shorter steps than the limit (34,770 points against 40,245 at 36 ps), and each point needed more iterations. The `model` sweep at 54 ps read P1dB 0.034 dB above 27 ps (`runs/time_step_model_ff_cold.md`). Both benches stay at 36 ps.

## Headroom knee line spanned 100 mV
`bench/headroom_knee.spice` drew the line of a feed's output conductance through the sweep's first point and its eleventh, and took the sweep step as 5 mV. When the sweeps went to 10 mV steps the line spanned 100 mV instead of 50 mV. The include now reads the step from the deck and draws the line through the point at 50 mV. At 25 mV steps the least headroom at ss_cold reads 0.4857 V against 0.4862 V at 10 mV and 0.4863 V at 5 mV (`runs/sweep_step_headroom_ss_cold.md`), and each point costs about 0.2 CPU-seconds, because the knee needs many iterations.

## Quiescent runs at a 2 ns step
The trim readings and the `model` bench's run through the 32 codes took a point every 2 ns, where nothing changes but at the code edges. The readings now take 10 ns, and the code run 10 ns with Gear's rule, since the trapezoidal rule would ring after each 1 ns edge at that step. At tt the ten trim samples kept their codes, and their errors moved by under 0.0001 points, in 72 CPU-seconds of ngspice against 126 s (`signoff sim` of `trim`, extracted core, against the CI run at db5519d); the code run's currents moved by under 0.001%, every `model` figure stayed the same to the printed digit, and the run took 4,705 points and 34.5 s against 7,194 points and 74.9 s. The CI run had every core busy and the new runs about half of them, so part of each saving is the load (previous note).

## A cascode gate that follows the drain trades hv for lv stress
Into a 3:1 load the stiff cascode gate leaves the whole drain swing across the hv gate oxide. Copies of the `function` deck at ff_cold (extracted core, driver and bias as schematics; 0 dBm available from the settled bias for 0.5 us at 27 ps, read over the last 10 cycles and again 0.15 us earlier, which agreed within 0.007 V and 0.002 dB) took a MIM capacitor from DRAIN to VCASO beside the 10 pF bypass, so that VCASO follows part of the drain swing:

| DRAIN to VCASO | Load | lv pair, largest | hv gate-drain | hv drain-source | Drain peak | Output against none |
|---|---|---|---|---|---|---|
| none | 30+j40 ohm | 1.615 V | 4.43 V | 4.92 V | 6.06 V | |
| 16 um square, about 0.4 pF | 30+j40 ohm | 1.450 V | 3.64 V | 4.24 V | 5.39 V | -0.56 dB |
| 29 um square, about 1.3 pF | 30+j40 ohm | 1.513 V | 2.93 V | 3.62 V | 4.82 V | -1.21 dB |
| 46 um square, about 3.2 pF | 30+j40 ohm | 1.649 V | 2.29 V | 3.05 V | 4.39 V | -2.11 dB |
| none | 50 ohm | 1.400 V | 2.55 V | 3.13 V | 4.34 V | |
| 16 um square | 50 ohm | 1.441 V | 2.39 V | 2.98 V | 4.24 V | -0.15 dB |
| 29 um square | 50 ohm | 1.523 V | 2.14 V | 2.77 V | 4.10 V | -0.59 dB |
| 46 um square | 50 ohm | 1.544 V | 1.78 V | 2.57 V | 3.85 V | -2.2 dB |
| none | 150 ohm | 1.640 V | 3.08 V | 3.50 V | 4.85 V | |
| 16 um square | 150 ohm | 1.653 V | 2.86 V | 3.34 V | 4.71 V | -0.18 dB |

With VCASO about 0.1 V lower as well (the string's upper resistor at 6.3 um instead of 10.1 um of length), the same runs read:

| DRAIN to VCASO | Load | lv pair, largest | hv gate-drain | hv drain-source | Drain peak | Output against the present design |
|---|---|---|---|---|---|---|
| 16 um square | 50 ohm | 1.332 V | 2.47 V | 3.05 V | 4.20 V | -0.36 dB |
| 29 um square | 50 ohm | 1.411 V | 2.18 V | 2.80 V | 4.01 V | -1.01 dB |
| 29 um square | 30+j40 ohm | 1.414 V | 2.96 V | 3.65 V | 4.74 V | -1.51 dB |
| 29 um square | 150 ohm | 1.579 V | 2.67 V | 3.23 V | 4.55 V | -0.63 dB |

The output is the rms of RFOUT, harmonics included. The capacitor bounds the hv gate-drain voltage cycle by cycle, but it lifts the lv device's drain with VCASO and costs output: into 50 ohm the lv pair passes 1.5 V from about 1.3 pF, and into 150 ohm, where the lv drain-gate pair is the worst, it does not help. With VCASO lower (the stack reads 104 mA at 0.8 V drain against 45 mA at ss_cold, so it has room to come down) about 1.3 pF holds every stress into 30+j40 ohm inside the settled limits cycle by cycle, for about 1 dB of output at 0 dBm into 50 ohm; into 150 ohm the lv drain-gate pair still needs the protection loop to take drive away. None of these is in the product yet: they were run at ff_cold and 0 dBm only, and P1dB and PAE at ss_hot, where P1dB has the least margin, were not run.

## Mismatch sweep ran untrimmed
The first run of `bench/mismatch.spice` (ff_cold, 3:1 at 90 degrees) saved only the nodes that it measures, and not the VDDPA current, so the trim search's `meas` found no `i(vvddpa)`, `alterparam code=` got an empty word, and ngspice went on to sweep at the fixture's code 16: the lv peak read 1.636 V at 0 dBm. The deck now saves `i(vvddpa)`, and the record counts any error line of a run's log as a failed case.

## Mismatch load left the output without a DC path
With a capacitive load, or the 1 uF that stands for no capacitor, the output pad sat between two DC blocks, and the operating point stopped on a singular matrix at the RFOUT pad and went to ngspice's transient fallback. 1 Mohm across the load's capacitor gives it the DC path that the 50 ohm load gave; it adds under 0.002 ohm at 915 MHz.

## Load phase given by signoff was overridden
`signoff sim ... --at phase_deg=45` writes `.param phase_deg=45.0` at the head of the run's deck, and the deck's own `.param phase_deg=90` further down wins, because ngspice keeps the last definition of a parameter, so every such run would have simulated 90 degrees while naming 45. The record therefore runs `signoff sim` once a corner, on the deck's own load, and copies that deck with `phase_deg` and `reflection` changed, and it checks the load resistance and reactance that each run prints against the one it asked for.

## Load reactance chosen by a parameter
ngspice's parameter expressions know no `pi` (a `.param` that uses it stops the run with a Formula() error), so the deck turns the phase to radians by a number. Both the inductor and the capacitor are always in place, so that a copy of the deck with another phase needs no other change: the unused one is 1 fH or 1 uF, under 0.001 ohm from 915 MHz up.

## Mismatch stresses read above the review's
Into 30 + j40 ohm at ff_cold and 0 dBm, `make mismatch` read the lv peak at 1.615 V, the hv gate at 4.433 V, the hv drain-source at 4.931 V and the drain at 6.063 V, against 1.58, 4.36, 4.89 and 5.98 V in the design review (E7). Into 50 ohm it read the `rf` bench's figures (lv 1.400 V, hv gate 2.547 V, rf's hv drain 4.377 V). A copy of the same run with Gear's rule, which the `rf` bench used when the review ran, read 1.585, 4.355, 4.873 and 5.962 V, the review's figures within 0.02 V, so the difference is the integration rule: Gear's rule damps the harmonics that a reactive load lets build up at the drain. The record keeps the trapezoidal rule of the other RF benches. Whether its figures hold at half the step under mismatch has not been run.

## Mismatch stresses read low at 27 ps
Halving the mismatch sweep's step from 27 to 13.5 ps at ff_cold on the design without protection moved the hv gate peak at 135 degrees from 4.653 to 4.773 V and the hv drain-source peak from 5.329 to 5.452 V, more than the 0.05 V that an hv figure may move; the lv peak moved 0.013 V (`runs/time_step_mismatch_ff_cold.md` as committed in d3ff252, run on the design of 4144c5f). The mismatch deck now runs at 13.5 ps. The record's own copies also failed once, because the copies of a relative `--folder` ran ngspice from a folder where the relative path to its init file no longer held; the record resolves the folder first.

## Sinking the driver bias did not cut the drive at full input
The first lever tried for the protection was the driver's bias: at ff_cold, 3:1 at 135 degrees, 0 dBm, on copies of the schematic mismatch deck, sinking 25, 50 and 75 uA of the 100 uA IDRV moved the drain peak only from 6.27 to 6.28, 6.16 and 6.08 V, because at full input the driver swings rail to rail whatever its bias. Lowering the output gate bias instead (100 uA drawn from GATE through its 2.5 kohm feed) took the hv gate peak from 4.83 to 3.79 V but raised the lv drain-gate pair from 1.53 to 1.70 V, since the gate then swings further below VSSPA; 200 uA took the lv pair to 2.3 V. A fixed 30 or 15 ohm across the input took the hv gate peak to 3.44 and 2.47 V and the lv pair to 1.38 and 1.18 V, so the protection shunts the input.

## The drain peak alone misses the lv stress
On the extracted core at ff_cold and 0 dBm the lv drain-gate pair passes 1.5 V into 3:1 at 270 and 315 degrees (1.577 and 1.668 V) where the drain peak is only 4.53 and 4.51 V, against 4.34 V into 50 ohm: the output lv drain (MID) rises to 1.54 and 1.49 V, against 1.23 V into 50 ohm, through the drain's coupling. A drain threshold low enough for those phases would leave 4% of margin into 50 ohm, so the protection senses MID as well, and `pa_core` now has MID as a port; its layout already labelled MID, and LVS matches it.

## The drain tap overstressed its follower
With the drain tap's DC on VSSPA, the tap had to carry 0.73 of the drain swing to reach the trip, and at the settled hv limit it swung to -1.8 V: its follower, drain on VDD, then saw 4.0 V from gate to drain, over the 3.3 V oxide rating. The tap now sits on the reference follower's source, so it needs only a third of the drain swing (59 and 108 fF), and its gate stays within about 2.5 V of any terminal at the unprotected drain swing of 4 V.

## The first protection loop overshot
In the first cut (1 pF hold node, up to 20 uA into 2 pF, no zero), the control at 135 degrees overshot to 1.2 V, the drain fell to 4.5 V and came back over 0.2 us, and its trip sat at a drain peak near 5.6 V. A 100 kohm zero in series with the filter capacitor, half the mirror gain, a 0.48 pF hold node with followers of 4 um and a tap of a third took the settled hv gate peak to 3.11 V at 135 degrees and 3.04 V at 90 degrees, with a 1 dB source step settling in about 0.1 us (schematic, ff_cold, 54 ps).

## trim_drift stops on the extracted core
`bench/trim_drift.spice` probes devices of the schematic core by name (`@n.xcore.xdac_diode...`), which the extracted core renames, so `make sim BENCH=trim_drift` stops with "no such device" since the core was drawn. It runs with `signoff sim signoff/ikastack.toml trim_drift --corner CORNER --schematic`. It has no row. The probes are not yet moved to currents that the extracted core keeps.

## The MID trip misses the lv pair at three phases
With the protection, `make mismatch` at 13.5 ps still reads the lv drain-gate pair of the output device over 1.5 V at ff_cold and 0 dBm into 3:1 at 0, 270 and 315 degrees (1.624, 1.544 and 1.633 V). A copy of the 315 degree run that saved the protection's nodes (27 ps) shows the loop at its trip: the hold node sits at 0.949 V against the reference's 1.017 V, with the control rising slowly through 0.25 V, still under the shunt's threshold, 0.7 us after the start. The MID follower trips at 1.39 V on a sine (`bench/protect_threshold.spice`), but the extracted MID waveform peaks in narrow spikes, which the follower reads about 0.08 V low, so the loop holds MID at about 1.48 V. The lv pair is MID less the gate's trough, -0.27 V there, so a MID trip alone would have to sit at about 1.23 V, the peak that MID reaches into 50 ohm. This is the second attempt at the lv pair (the first, an hv MID follower, tripped at 1.74 V); the next is a detector of MID less GATE itself, an lv device with its gate on MID and its source on GATE, against a matched replica.

## The drain trip does not follow the supply
With the protection, `make mismatch` reads the hv gate at tt into 3:1 at 90 and 135 degrees at 3.472 and 3.478 V, over 3.3 V, with the output power of the design without protection (14.56 against 14.55 dBm at 135 degrees): the loop does not trip there. The tap is AC-coupled, so it trips on the drain swing, 2.57 to 2.62 V at tt and 2.37 to 2.46 V at ff_cold over ten samples (`runs/protect_threshold.md`), while the hv gate's limit is a drain peak against VCASO, which includes VDDPA. A tap taking a larger share of the swing would trip at tt but leave about 3% of margin over the 2.14 V drain swing into 50 ohm at ff_cold. The next attempts are a tap that also carries VDDPA's DC, or the threshold in the production trim, as the architecture provides.

## CI budget attempts
Three attempts were made at the budget of 100 CPU-minutes and 20 minutes on 8 cores, each recorded above: fewer sweep levels, shorter steps, the trim codes in one run and the unit tests beside the sign-off (193 to 87.1 CPU-minutes at 8f02549); 54 ps steps for `function` and `model`, which saved no CPU time; and 10 ns steps for the quiescent readings with 25 mV headroom sweeps, which saved a little. In a clean clone at 518cabd, with the load protection in every RF bench, `.ci/run` took 93.6 CPU-minutes and 16 min 5 s, and at d197a84 84.2 and 14 min 44 s, inside the budget, but the same benches took 195.9 and 32 min 22 s at db5519d on another machine, so the budget holds on this machine with 6 to 16% to spare and the aim of about 70 CPU-minutes is not reached.

## Bench slips met while building the protection
- Once MID became a port of `pa_core`, every deck that named `xcore.mid` (the fixture's hints, `rf`, `function`, `mismatch`, `trim_drift`) stopped on a `.nodeset` of a missing node; they now name the port's net, `xamplifier.mid`.
- The two planted `pa_bias` faults stopped applying, because the protection's bias source sat inside their patches' context; it now sits before the constant-gm core.
- The first `protect` run stopped in its trim search, because its `.save` list lacked `i(vvddpa)`, as the mismatch sweep once did; the deck now saves it.
- `bench/protect_record.py` first failed every copy: the shared parameter setter matched `case == 2` in the stop time's expression as well as `case=1`. The record now sets only an assignment that no second `=` follows.
- `bench/protect_threshold.spice` first printed no drain trip, because the MID run's `reset` starts a new plot and the drain trip's vector was gone; the deck keeps it as a variable. Its drain ramp ends at 2.75 V of swing, under the trip of most slow samples, which then give no figure (`runs/protect_threshold.md`); the ramp is to be widened.
- `make mismatch` and `make protect` started together both ran `make layout`, and one stopped when the other removed the kit's temporary PCell file (`/tmp/bondpad_code_pre.py`); the protection record was then run by its own command on the finished layout. Start one layout at a time.
- The threshold deck stopped at a failed drain measure before its MID ramp, so the ss_cold samples gave no MID trip; the MID ramp now runs first, and the record takes each trip that a run gives.

## The mismatch sweep read the loop before it settled
`make mismatch` read 0 dBm in a window that ended 0.7 us after the start, before the 1 us at which the settled limits apply, and the loop was still integrating there. At ff_cold into 3:1 at 315 degrees, a copy of the `protect` deck with the 4 um MID follower (54 ps) read the control at 0.31, 0.63 and 0.97 V at 0.2, 0.6 and 1.2 us and 1.16 V at 2.3 us, with the output power still 14.14 dBm against 14.24 dBm without protection. The sweep now holds 0 dBm 0.3 us longer, so that its window ends 1 us after the start, and the settled stresses of every phase come from the closed-loop `protect` runs.

## The lv pair, third attempt: a matched MID path
With the MID follower on the hold node of the tap and compared with the hv follower on VCASO, the loop held the lv pair only at 1.69 V at ff_cold into 3:1 at 315 degrees, settled (4 um follower, copies of the `protect` deck at 54 ps). A 16 um follower held it at 1.44 V there and at 1.45 V at 0 degrees, but its trip fell from 1.275 to 1.173 V between -20 and 85 C, and into 50 ohm at ff, 2.2 V, 85 C the control crept up to 0.45 V over 2.4 us, where the shunt starts to act. A release of 2.5 instead of 1.25 uA stopped the creep (the control settled at 0.145 V) but took the settled lv pair at 315 degrees to 1.56 V. The design now gives MID its own hold node, a matched lv follower on VCASD as its reference and its own pair into the same mirror, and the release is 5 uA, the mirror's output with a pair balanced, so that each trip sits where its pair balances and not where the pairs' leakage meets the release. On the same copies the settled lv pair then reads 1.30, 1.33, 1.38 and 1.37 V at 0, 135, 270 and 315 degrees at ff_cold, and into 50 ohm over 2.4 us the control settles at 0.11 V at ff_cold and 0.23 V at ff, 2.2 V, 85 C, with the output 0.03 and 0.04 dB under the runs with the first protection. The MID trip of the matched path still falls 0.07 V from -20 to 85 C (1.291 to 1.221 V, sample 1), which leaves the MID hold node 0.04 V under its reference into 50 ohm at ff, 2.2 V, 85 C. `runs/protect.md` gives the figures of the committed design.

## The drain trip at tt, second attempt
A tap of 0.35 of the drain swing (6.5 um top plate) tripped at tt: into 3:1 at 135 degrees the settled hv gate read 3.06 V against 3.478 V with 0.33 (a copy of the `protect` deck at 54 ps). With the 5 uA release each trip sits where its pair balances, about 0.05 V higher on the hold node, so the tap is now 0.37 (6.8 um), which the same copies read at 3.17 V at tt and 3.11 V at ff_cold.

## The drain trip at tt, third attempt
With the tap at 0.37 and balanced comparators, `make mismatch` at 13.5 ps still reads the hv gate at tt at 3.330 and 3.367 V into 3:1 at 90 and 135 degrees, in the window that ends 1 us after the start and 0.6 us after the last level step, and the closed-loop run at 135 degrees reads 3.281 V 1 us after full input and 3.358 V 1 us after EN rises, at 27 ps (`runs/time_step_protect.md`); at 54 ps it read 3.169 V, because at tt the loop only just acts and the coarser step reads the drain peaks low. The drain trip is a swing set by the tap follower's Vgs, 2.59 to 2.71 V at tt against 2.38 to 2.50 V at ff_cold (`runs/protect_threshold.md`), so a tap that trips earlier at tt also trips earlier into 50 ohm at ff. This is the third attempt at the drain trip; the limit stays in `signoff/pending`.

## The MID trip followed VCASO across samples
Over ten mismatch samples at ff_cold, the MID trip against the hv reference spread over 0.10 V (1.233 to 1.332 V), while the drain trip spread over 0.08 V of drain swing, 0.03 V at the tap. The MID trip followed each sample's VCASO (1.587 to 1.718 V), 0.76 V a volt, and a 16 um by 0.3 um follower spread as much, so the spread was not the follower's. With the matched lv reference on VCASD the ten samples span 1.262 to 1.307 V.

## Threshold ramps shortened for CI
The threshold deck ran 3.6 us at 27 ps, 83 s a sample. At 54 ps the trips of sample 1 at ff_cold moved by under 0.001 V. Ramps of 1.0 us instead of 1.5 us, over 2.0 to 3.0 V of drain swing, read the drain trip 0.034 V and the MID trip 0.008 V higher than the slower ramps, because the control lags the trip, and 108 ps read within 0.002 V of 54 ps on those ramps (2.361 against 2.359 V, and 1.275 V both). The deck now runs the faster ramps at 108 ps, about 17 s a sample, so its trips read slightly high by that lag. On the committed design, sample 1 at ff_cold reads 2.382 and 1.291 V at 108 ps against 2.380 and 1.291 V at 54 ps (copies of its signoff deck).

## CI over its budget with the protection's rows
In a clean clone at 195575b `.ci/run` took 127.2 CPU-minutes and 21 min 8 s on 8 cores, over the budget of 100 and 20. Every ngspice time point cost 23 to 53% more than in the run at d197a84 on this machine in an earlier session, in benches whose circuits hardly changed (`startup` 6.4 against 5.2 ms, `trim` 25.5 against 19.5 ms, `function` 7.5 against 5.5 ms), so at that session's speed the same run would take between about 83 and 103 CPU-minutes, by those ratios. The protection's rows add the `protect` run (6.4 CPU-minutes at 54 ps; a run that resolves tt would take twice that), ten `protect_threshold` samples (3.8) and the fault's ten samples again (about 4). No run was cut in this session.

## The matched MID reference loaded VCASD
In the CI run at 195575b P1dB fell by 0.12 dB at ss_hot and 0.09 dB at tt against the run at d197a84 (11.68 to 11.57 dBm, 14.92 to 14.83 dBm), and gain by about 0.03 dB at every corner, so against the run at 56689fd, before the protection, P1dB moved by 0.20 dB at ss_hot, over the 0.1 dB allowed. Copies of the `rf` bench at ss_hot read 11.567 dBm with the MID reference at 2 um instead of 1 um and again 11.567 dBm with the shunt's gate tied to VSS, so neither the trip nor the shunt moves it; with the protection of d197a84 the same bench read 11.684 dBm, and with the MID reference's drain on VDD instead of VCASD 11.672 dBm. The matched reference is a diode on VCASD, the driver's cascode gate, and its 2.5 uA moves the driver's bias. On VDD its drain-source voltage rises from about 0.35 to 1.2 V, and the MID trip of sample 1 at ff_cold rises from 1.291 to 1.333 V, so the reference's width is to be set again with it; that change is not yet made or recorded. More copies at ss_hot: with the drain on VDD and the reference at 0.5 um, P1dB read 11.671 dBm and the ten samples' MID trips 1.260 to 1.304 V at ff_cold and 1.191 to 1.239 V at ff, 2.2 V, 85 C, as the committed design; with the drain on VCASO, 11.561 dBm, because that loads the output cascode's gate instead. On VDD, though, the lv reference would hold 2.2 V from drain to source with EN low, when its gate and source fall to VSS, over the 1.5 V that an lv pair may see, so its drain needs a cascode or a feed of its own that is not a bias node. A copy with the reference's drain fed from VDD through an hv device whose gate is on VDD (1 um by 0.45 um) read P1dB 11.672 dBm at ss_hot, but its ten samples' MID trips at ff_cold spread from 1.251 to 1.348 V, twice as wide as the committed design's, and the cause of that spread was not looked into.

## The MID followers get a feed of their own

What failed: with the protection in place, P1dB at ss_hot read 11.568 dBm against 11.774 dBm with `Xprotect` taken out of `pa_top` (copies of the `rf` bench at ss_hot, before the drain coupling).
Cause: the followers' 4.3 uA of drain current, drawn from VCASD, lowered it by 13 mV and VCASO with it, because both hang on one string. Returning that current to VCASD from an ideal source read 11.765 dBm; keeping the current but taking the followers' RF off VCASD changed nothing (11.568 dBm), and the input shunt, the drain tap and the follower's load on MID each moved P1dB by 0.006 dB or less (one copy each).
Fix: a FEED node for both followers' drains: a PMOS copy of the two MID sinks from IPROT supplies them, a 26 kohm anchor holds FEED at VCASD's level, and 0.48 pF keeps RF off it; the reference's gate stays on VCASD, so the trip is still referenced there. With the drain coupling in place, P1dB, gain and PAE read within 0.011 dB, 0.024 dB and 0.076 points of the design without the protection at the four corners (`runs/protect_quiet.md`). The first version put the feed's devices before the comparator's in the file, which changed the kit's mismatch draws of the comparator and widened the ten samples' MID trip at ff_cold to 1.261 to 1.328 V; with the feed last, every sample moves by +11 to +14 mV against the design before it, 1.273 to 1.320 V, from VCASD's return to its unloaded level. The new node also needed its own operating-point hint (`bench/pa_hints.spice`), without which the rf bench at ss_hot fell back to gmin stepping. At ff, 2.2 V, 85 C the loop's control settles 0.379 V into 50 ohm at 0 dBm against 0.336 V before (the shunt starts near 0.45 V), because MID rises 22 mV with the unloaded VCASO while the trip rises 13 mV; the ten samples there trip at 1.204 to 1.251 V, two of them under 1.21 V (`protect_hot_margin`).


## Sweep steps of 0.1 us

What failed: copies of the `rf` deck with 0.1 us steps read the small-signal gain 0.05 to 0.13 dB low and P1dB up to 0.2 dB low at tt, ss_hot, ss_cold and ff_cold, against the 0.2 us steps. The supply power also read low at every step.
Cause: the output gate bias pumps up with about 45 ns after the drive changes (a probe held at -9 dBm from the operating point at ss_hot read the output 0.055 dB low 0.18 us in, 0.02 dB 0.23 us in).
Fix: the steps stay at 0.2 us. The sweep runs as two segments at once, -19 to -9 dBm and -6 to 0 dBm, and the second segment's first step lasts 0.15 us longer, because its bias starts from RF off. At tt, ss_hot and ff_cold (with 85 C) P1dB moved by 0.01 dB at most, PAE by 0.002 points and the stresses by 0.0001 V against the sequential sweep at 1d80815.

## One sweep for three benches

What failed: one sweep a corner cannot feed the rows of `rf`, `function` and `model`. signoff reads each row's figure from the run of the bench that the figure names, and runs every bench on its own, and no bench may share results with another. The locked rows name all three benches.
Fix: none in the project. `bench/segments.py` runs plain decks in segments for `rf` and `function`, so that a merged bench needs only the locked figures read from one bench.

## No coupling share both bounds the hv gate and keeps P1dB

What failed: no share of DRAIN-to-VCASO coupling holds the settled hv gate at 3.3 V cycle by cycle and keeps P1dB at ss_hot within 0.5 dB of the design without it. Into 3:1 at 135 deg at ff_cold, 0 dBm and 13.5 ps with the loop open, the hv gate reads 4.62 V without coupling, 3.71 V with 0.4 pF and 3.11 V with 0.8 pF (VCASO 0.085 V lower); P1dB at ss_hot falls from 11.57 dBm to 10.95 and 9.82 dBm (`runs/coupling.md`). 3.3 V needs about 0.65 pF, about 1.4 dB of P1dB.
Cause: VCASO follows the drain, so it is lowest at the current peak, where the hv device needs its gate high; the knee at 1.8 V and 85 C comes early. Lowering VCASO to hold the lv drain costs more: 0.04 V alone costs 0.14 dB.
Fix: the share holds the instantaneous hv drain-source alone: 0.2 pF (`Xdrain_coupling`, 11.5 um square) at today's VCASO, which costs 0.31 dB of P1dB at ss_hot and reads the settled hv drain-source at 4.77 V against 5.29 V into that load, loop open. The loop keeps the settled limits. In a load step from 50 ohm to 3:1 at 135 deg at ff_cold, before the loop acts, the hv drain-source now peaks at 5.09 V at 13.5 ps, against 5.44 V without the coupling in the copy that the design review gives (G2), and at 5.08 V at 6.75 ps (`runs/protect_coupling_ff_cold.md`, `runs/time_step_protect_coupling_ff_cold.md`). The hv gate peaks at 4.45 V there, over 3.3 V, with no reason shown why a short excess is safe. With the coupling, `signoff run signoff/ikastack.toml` at 374b00d passed every row; P1dB fell by 0.06 to 0.31 dB over the corners, and Rollett K reads 1.32 or more.

## pip refused by the machine's Python

What failed: `.ci/run` in a fresh clone with an empty HOME stopped at its first step when the Debian Python 3.13 in /usr/bin came first on PATH: `pip install pytest` ended with "externally-managed-environment".
Cause: a Debian Python refuses pip outside a virtual environment (PEP 668), and `.ci/install` knew only pip.
Fix: `.ci/install` uses pytest where it is already there, tries pip, and takes Debian's python3-pytest where pip refuses; the clean run at 72b47f6 then passed.


## The MID reference follower straddled the two grounds

What failed: counting every terminal pair of every sg13_lv device, bulk included, the gate-to-bulk pair of the MID reference follower (`Xreference_mid`) read 1.588 V at ff_cold and 1.517 V at ff, 2.2 V, 85 C at 0 dBm available into 50 ohm (`signoff sim` of `rf`, extracted core), against 1.5 V. The rf and protect benches had counted only the output device, the driver and the MID detect follower's drain, gate and source.
Cause: its gate sat on VCASD, which `pa_bias` bypasses to VSS, and its bulk, sink and feed bypass on VSSPA, which bounces against VSS through the bond wires at full output. The bounce also lifted the reference's source by peak detection: at ff_cold and 0 dBm it sat at 0.874 V against 0.840 V with its gate filtered (copies of the rf deck's last segment, 27 ps), so in the whole macro the MID trip sat higher than in `protect_threshold`, where both grounds are one node.
Fix: a 50 kohm rhigh and 0.48 pF to VSSPA (`Xgate_filter`, `Xgate_filter_cap`) feed the gate, so it sees VCASD's level with the bounce 140 times smaller. The lv figure of `rf` and the settled lv figure of `protect` now count every pair: 1.43 V at most over the four corners and ff, 2.2 V, 85 C, the output device's drain-to-gate pair at ff (`build/sim_rf_final`, 3a50811). Filtered at 1 um, the reference left the MID hold node of the nominal part 11 mV over it at ff, 2.2 V, 85 C, 0 dBm into 50 ohm, where the bounce had kept it 10 mV under: over 2.4 us the control crept from 0.45 to 0.61 V and the output fell 0.04 dB, against 0.38 V and no fall before (copies of the rf deck at 0 dBm, 27 ps). Widening the reference raises its source, and the trip: at ff, 2.2 V, 85 C the reference's margin over the hold node is +5.8, +18.6 and +31.8 mV at 1.3, 1.6 and 2 um, and at 2 um the control settles at 0.26 V. The reference is now 2 um. Its ten samples trip at 1.306 to 1.362 V at ff_cold and 1.247 to 1.300 V at ff, 2.2 V, 85 C, but 1.401 to 1.425 V at ss_cold, over the 1.41 V bound that `make protect_threshold` holds at every corner (CI holds it at ff_cold). At 1 um ss_cold read 1.386 to 1.406 V, at 1.3 um 1.394 to 1.413 V and at 1.6 um 1.397 to 1.419 V, so no width keeps both ss_cold under 1.41 V and the loop off into 50 ohm at ff, 2.2 V, 85 C (`protect_mid_trip_ss_cold` in `signoff/pending`). The new nodes needed operating-point hints: with the 2 um reference the rf bench's operating point fell back to gmin stepping at ss.

## Datasheet statements wider than their runs

What failed: four statements of the datasheet went past the runs behind them. The load-mismatch section rated every sg13_lv pair into 3:1, but `make mismatch` and `make protect` count only the output device, the driver and the MID detect follower's drain, gate and source. The AM/PM figure is read at the rf sweep's steps, 3 dB apart, between which the phase can peak. The crossings sentence said the crossings met every row, but only `startup`, `headroom`, `sp` and `function` ran there. No document said how fast the RF input may rise, though the output gate bias takes tens of nanoseconds to pump up after a drive step, so a fast rise stresses the lv pairs before the bias settles.
Cause: each statement was written from the rows that the runs met, without the runs' reach.
Fix: the lv rating into 3:1 is withdrawn, with the devices that the table's lv column counts; the AM/PM figure says how it is read and that it can read low; the crossings sentence names its benches; the absolute maximum ratings give the input rise that `make input_rise` shows holding 1.5 V at ff_cold (`bench/input_rise.spice`, `runs/input_rise.md`).

## The trimmed current drifted past 6% at ff, 2.2 V, 85 C

What failed: trimmed at 27 C and 2.0 V and held at ff, 2.2 V, 85 C, three of ten samples read 6.22% to 6.29% off the 7.0 mA target (`signoff sim` of `trim` at ff_cold and 85 C, schematic bias). `iq_trim` ran only at the four corners, where ff is at -20 C.
Cause: at code 16 `trim_drift` there split the held-code drift into IREF +3.12%, the DAC +0.12% and the replica-to-stack ratio +1.10%, +4.38% in all, on top of up to half an LSB of rounding. IREF rose 1.9% from 2.0 to 2.2 V, because the drains of XflatN2 and of the IREF sink followed the supply.
Fix: a 22 kohm rppd under XflatP1's drain makes `flat_cascode`, 0.43 V over XflatN1's gate, and 1 um cascodes on it hold both drains near 0.4 V; IREF now rises 0.4% from 2.0 to 2.2 V. The rsil and rppd mix moved from 198 and 8.9 um to 210 and 8.6 um, so that IREF falls a little when hot against the ratio's rise at ff: at tt and 2.0 V IREF reads +1.54% at -20 C and +0.66% at 85 C against 27 C (+0.83% and +1.21% before). `trim_drift` at ff, 2.2 V, 85 C reads IREF +1.30%, DAC +0.13% and ratio +1.07%, +2.51% in all, and the ten samples there read 0.22 to 4.52%; with the old mix the worst read 4.96%. At 1.8 V and ss_cold XflatP1 keeps 0.52 V, the core cascode 0.43 V and the sink cascode 0.45 V, and `feed_headroom` reads 0.484 V there. Trials that failed: a cascode on the IREF sink alone, gate on VCASD, cut the supply rise only to 1.31% at tt and leaves too little headroom at ss_cold by calculation; a cascode on XflatN2 alone from a fixed 1.0 V cut it to 1.04% but lowered the core current 7.4% and doubled its rise from 27 to 85 C; a cascode on XflatP1 alone cut it to 1.73%, and PMOS and NMOS cascodes together do not fit at 1.8 V. The new devices move the fixed-seed draws of every later device, so samples before and after differ one by one; over 12 seeds at tt (an operating-point probe of `pa_bias` and `pa_core`) the untrimmed spread of IREF went from 3.58% to 3.20%. The protection's trips moved with the draws: at ff_cold the MID trip reads 1.330 to 1.365 V and the drain trip 2.377 to 2.491 V, and at ss_cold the MID trip 1.407 to 1.426 V (`runs/protect_threshold.md`). The threshold bench had tied IREF to VDD, which held the new sink cascode at 1.8 V drain-source; there its time step fell to a third, each point cost eight times as much, and some samples stopped on a time step too small, so the bench now loads IREF with a copy of the DAC's reference diode.

## The input-rise bench ran without its trim

What failed: the first run of `bench/input_rise.spice` read the lv pairs at code 16, because the deck did not save the VDDPA current, so the trim search's readings failed ("no such vector") and `alterparam code=` got no value; signoff reported the row as not measured.
Cause: the trim search needs i(vvddpa), which each deck that includes it must save.
Fix: the deck saves i(vvddpa), and the recorded run trims to code 6 at ff_cold.

## The drain strips stood too close on TopMetal2

What failed: the two TopMetal2 drain strips of `pa_core`, each 19.65 um wide, stood 2.5 um apart over a run of 50.96 um, where the layout rules (section 5.25, TM2.bR) ask 5.0 um beside a line wider than 5.0 um over a run of more than 50.0 um. A KLayout run outside the sign-off found it at (20.9, 25.48), the middle of the gap.
Cause: the strips were spaced by the plain TopMetal2 space, TM2.b (2.0 um). The kit's KLayout deck, as `signoff run` starts it with the recommended rules on, reports nothing there: its TM2.bR measures TopMetal2 against the wide part of TopMetal2 itself, and that separation finds no pair. Two separate 10 um lines 2.5 um apart over 60 um pass its `topmetal2` table too.
Fix: `DRAIN_SPACE` of 5.0 um in `layout/pa_core.py`, so the strips are 18.4 um wide, and the script stops when strips wider than 5 um over a run longer than 50 um stand closer. KLayout's plain space check on the merged TopMetal2 now finds no gap under 5.0 um. The extracted wiring from DRAIN to VSSPA fell from 36.5 to 35.6 fF, and the whole wiring from 2103 to 2102 fF.

## The lv peak at full output under-resolved at 27 ps

What failed: with every lv pair counted, the `rf` sweep at ff_cold reads the lv peak at 0 dBm available 1.429 V at 27 ps, against 1.419 V at 13.5 ps and 1.418 V at 6.75 ps (`runs/time_step_rf_ff_cold.md`, 1b025e2), so halving the step moves the `lv_stress` figure by 0.010 V, as much as the 0.01 V to which the tables give it. At -6 dBm and below the three steps agree within 0.0003 V, and at -3 dBm 27 ps reads 0.006 V high.
Cause: not found. The difference appears only in compression, at the last two steps of the sweep.
Fix: none yet. 27 ps reads the peak high, and both steps meet the 1.5 V limit. A step of 13.5 ps would double the CPU time of `rf`, which is already over the budget (`ci:budget`). The datasheet gives the 13.5 ps reading beside the row.
