# ikastack

ikastack is a 915 MHz class-AB power amplifier hard macro for IHP SG13G2. It delivers 10 dBm or more into 50 ohm with no output transformer, from one 1.8 to 2.2 V supply, and its output-stage quiescent current is trimmed in production through a five-bit word on pins.

A resistive-feedback cascode driver sets the 50 ohm input match and about half of the gain. A stacked output stage, an sg13_lv common-source device under an sg13_hv common-gate device, drives a 50 ohm loadline directly. A replica of the output lv device, fed from a temperature-flat reference through a 5-bit binary-weighted current DAC, sets the output gate bias. The cascode gates come from an rppd string fed by a copy of the same reference, so that the output lv drain keeps its voltage over supply, temperature and process. The output-stage drain is its own pin, fed through an external choke.

```
 VDD pad                                         VDDPA supply
    |                                                 |
  RLOAD                                         choke (off die)
    |                                                 |
RFIN --+--Cin--+-- driver (lv CS + hv CG) --Cc--+-- output stack (lv CS + hv CG) --+-- VDDPA pad
       |       |        |                       |        |                        |     |
     Rshunt    +--Rf-Cf-+                    Rgate     VCASO (bypass to VSSPA)   Cout  H2 trap (off die)
                        |                       |        |                        |
EN --> enable --> flat reference --> IREF --> 5-bit DAC --> replica lv diode     RFOUT pad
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
| VSS | ground | driver, bias and DAC ground, two pads |
| VSSPA | ground | output-stage ground, four pads, joined to VSS on the board |
| EN | input | high enables the amplifier, CMOS levels referred to VDD |
| TRIM0 to TRIM4 | input | quiescent-current trim code, TRIM0 is the LSB, CMOS levels referred to VDD |

With EN low every bias current is off, and the output gate and both cascode gates are pulled to VSS.

## Application circuit

You mount the die with 1 nH bond wires on every pad: two on VSS, four on VSSPA, one on each other pin. The choke (15 nH, Q 30) feeds VDDPA from the supply, and a series L-C trap (9 nH with 0.76 pF, Q 30) on the board side of the VDDPA wire shorts the second harmonic. The benches model exactly this circuit in `bench/pa_application.spice`.

## Results

RESULTS_TABLE

## Trim

The production trim measures the VDDPA current with RF off at codes 8 and 24, at 27 C and 2.0 V, interpolates linearly to the 7.0 mA target, rounds and clamps the code, sets it and measures again. The code is then held, so the `iq_trim` figures show the drift of a shipped part at each corner's own temperature and supply. Run it on the transistors with `make trim CORNER=tt`. Readings within 1% of each other stop the procedure with an error, because the DAC would not be steering the current.

Every RF bench runs the same search in ngspice (`bench/trim_search.spice`) before it measures, so its figures are those of a trimmed part.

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
| `ip/` | one subcircuit a file: `pa_driver`, `pa_output`, `pa_replica`, `pa_trim_dac`, `pa_bias`, `pa_top`, and the application parts `pa_choke` and `pa_trap` |
| `bench/` | ngspice benches, the application circuit and the rf sweep's measurement script |
| `trim/` | the production trim procedure |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the trim procedure and of the rf measurement, with their cases |
| `doc/` | the design review and the design notes |
