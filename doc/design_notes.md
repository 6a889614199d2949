# Design notes

Each entry is a design failure met while building the first cut: what failed, the cause and the fix.

## Output stack knee at ss_hot
With an hv cascode of 1050 um and VCASO at 0.78 VDD, an ideal-bias loadline sweep gave P1dB of 7.8 dBm at ss_hot and 1.8 V. The drain bottomed out at 0.8 V while the gain was already 1 dB down, because the hot hv device could not pass the peak current with its gate only 1.4 V above VSS. The hv device is now 1600 um and VCASO is 0.82 VDD, which gave 10.7 dBm in the same sweep.

## Driver input device out of saturation
With VCASD at 0.58 VDD the driver lv drain sat at 0.17 V at tt, and the gain was low. VCASD is now 0.72 VDD, which puts that drain near 0.45 V.

## Rollett K of 0.42 in band
The first `sp` run gave K of 0.42 near 1 GHz. The output cascode gate was bypassed to VSS, the driver's ground, so the drain current coupled through the hv gate capacitance into the VSS bond wires and back to the driver source. With the VSS wires made ideal, K rose to 2. The 21 pF VCASO bypass now sits in `pa_output` and returns to VSSPA, the output stage's own ground, and K is 2.0 or more at every corner.

## Input match at ss_hot
With the match set by the feedback resistor alone, S11 was -6.7 dB at ss_hot, because the input resistance follows 1/gm and rose to about 120 ohm. A 108 ohm rppd from RFIN to VSS now holds the match, and a larger feedback resistor (600 ohm) restores the voltage gain. S11 is -15 dB at ss_hot.

## RF sweep too slow
The first `rf` sweep ran at about 370 timepoints a second, so a 5.6 us sweep at 40 points a cycle would have taken 9 minutes. The DAC's 31 unit instances and their switches were half the devices. Each binary weight is now one device of 2^k unit fingers, which gives the same mismatch spread because the kit scales it with the whole gate area. The driver gate feed went from 20 to 5 kohm (60 ns), and the sweep now takes 15 steps of 0.15 us. The sweep runs in about 3 minutes at tt.

## Time step stalled at each power step
A sudden change of the source amplitude at each step boundary stopped the transient with "timestep too small" at full drive. Each step now rises over 5 ns.

## Flat reference drifted with temperature
The first resistor mix came from the strong-inversion rule, mostly rsil with about 20% rppd, so that 1/(mu R^2) stays flat. IREF still fell 12% from -20 to 85 C at tt, and 19% with rsil alone, because the core runs in moderate inversion, where part of the current rises with temperature by itself. The mix was set by a temperature sweep instead: rsil 2.7 kohm in series with rppd 2.6 kohm. IREF reads 20.22, 20.04 and 20.27 uA at -20, 27 and 85 C.

## Divider taps settle slower than one tap alone
The two taps were joined by 0.54 kohm, so both 21 pF capacitors acted almost in parallel and the time constant was 0.13 us rather than half that. The taps are now 1.8 kohm apart, and the VCASO capacitor sits at the output stack.
