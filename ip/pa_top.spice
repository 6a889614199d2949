* Amplifier top level

.subckt pa_top RFIN RFOUT VDDPA VDD VSS VSSPA EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* Bias and trim
Xbias EN ENB IREF IDRV VCASO VCASD IPROT VDD VSS pa_bias

* Signal path
Xdriver RFIN GATE VCASD IDRV VDD VSS pa_driver

* Output stack, replica and trim DAC
Xcore GATE VDDPA VCASO IREF ENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSSPA MID pa_core

* Load mismatch protection
Xprotect RFIN MID VDDPA VCASO VCASD IPROT ENB VDD VSS VSSPA pa_protect

* Output DC block
Xoutput_block VDDPA RFOUT cap_cmim w=163u l=163u ; 40 pF: under 5 ohm at 915 MHz, so the loadline stays 50 ohm

* Supply bypass
Xbypass VDD VSS cap_cmim w=183u l=183u ; 50 pF: 3.5 ohm at 915 MHz against the 1 nH VDD wire

* Pads
* 80 fF each, an estimate for an 80 um pad on the top metal
Xpad_rfin RFIN VSS cparasitic c=80f
Xpad_rfout RFOUT VSS cparasitic c=80f
Xpad_vddpa VDDPA VSS cparasitic c=80f
Xpad_vdd VDD VSS cparasitic c=80f
Xpad_en EN VSS cparasitic c=80f
Xpad_trim0 TRIM0 VSS cparasitic c=80f
Xpad_trim1 TRIM1 VSS cparasitic c=80f
Xpad_trim2 TRIM2 VSS cparasitic c=80f
Xpad_trim3 TRIM3 VSS cparasitic c=80f
Xpad_trim4 TRIM4 VSS cparasitic c=80f

.ends pa_top
