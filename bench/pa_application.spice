* Application circuit

.subckt pa_application RFIN RFOUT VDDBOARD VDDPABOARD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

Xamplifier RFIN_PAD RFOUT_PAD VDDPA_PAD VDD_PAD VSS_PAD VSSPA_PAD EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 pa_top

* Bond wires
* 1 nH and 0.1 ohm each
Lwire_rfin RFIN RFIN_LOSS 1n
Rwire_rfin RFIN_LOSS RFIN_PAD 0.1
Lwire_rfout RFOUT_PAD RFOUT_LOSS 1n
Rwire_rfout RFOUT_LOSS RFOUT 0.1

Lwire_vddpa VDDPA_PAD VDDPA_LOSS 1n
Rwire_vddpa VDDPA_LOSS DRAIN_BOARD 0.1
Lwire_vdd VDD_PAD VDD_LOSS 1n
Rwire_vdd VDD_LOSS VDD_WIRE 0.1

* VSS has three pads and VSSPA four, each with its own 1 nH wire, so that the
* output-stage current does not return through the driver's ground.
Lwire_vss1 VSS_PAD VSS1_LOSS 1n
Rwire_vss1 VSS1_LOSS 0 0.1
Lwire_vss2 VSS_PAD VSS2_LOSS 1n
Rwire_vss2 VSS2_LOSS 0 0.1
Lwire_vss3 VSS_PAD VSS3_LOSS 1n
Rwire_vss3 VSS3_LOSS 0 0.1
Lwire_vsspa1 VSSPA_PAD VSSPA1_LOSS 1n
Rwire_vsspa1 VSSPA1_LOSS 0 0.1
Lwire_vsspa2 VSSPA_PAD VSSPA2_LOSS 1n
Rwire_vsspa2 VSSPA2_LOSS 0 0.1
Lwire_vsspa3 VSSPA_PAD VSSPA3_LOSS 1n
Rwire_vsspa3 VSSPA3_LOSS 0 0.1
Lwire_vsspa4 VSSPA_PAD VSSPA4_LOSS 1n
Rwire_vsspa4 VSSPA4_LOSS 0 0.1

* Coupling of neighbouring ground wires
* Wires side by side on neighbouring pads share flux, so four VSSPA wires give
* more than a quarter of one wire's inductance. The pads run VSS three times,
* then VSSPA four times, so the last VSS wire also couples to the first VSSPA
* wire.
Kvss12 Lwire_vss1 Lwire_vss2 0.4
Kvss23 Lwire_vss2 Lwire_vss3 0.4
Kvss_vsspa Lwire_vss3 Lwire_vsspa1 0.4
Kvsspa12 Lwire_vsspa1 Lwire_vsspa2 0.4
Kvsspa23 Lwire_vsspa2 Lwire_vsspa3 0.4
Kvsspa34 Lwire_vsspa3 Lwire_vsspa4 0.4

* Choke and trap
Xchoke VDDPA_SUPPLY DRAIN_BOARD pa_choke
Xtrap DRAIN_BOARD 0 pa_trap

* Supply series resistance
Rsupply_vdd VDDBOARD VDD_WIRE 0.2
Rsupply_vddpa VDDPABOARD VDDPA_SUPPLY 0.2

.ends pa_application
