* Driver stage

.subckt pa_driver IN OUT VCASD IDRV VDD VSS

* Input termination
* 108 ohm in parallel with the amplifier holds the match when gm falls at
* ss_hot, and leaves the voltage gain to the feedback resistor.
Xinput_shunt IN VSS VSS rppd w=4u l=1.4u ; 108 ohm

* Input DC block
Xinput_block IN GATE cap_cmim w=63u l=63u ; 6 pF: 29 ohm at 915 MHz, small beside the 50 ohm match

* Gate bias replica
Xreplica IDRV IDRV VSS VSS sg13_lv_nmos w=5.3u l=0.13u ng=1 ; 100 uA of IDRV sets about 4 mA, and the diode is 0.65 kohm
* The bypass keeps the RF that leaks through the feed out of the diode, because
* the diode rectifies it and the driver bias fell 54 mV at 0 dBm without it.
Xreplica_bypass IDRV VSS cap_cmim w=45u l=45u ; 3 pF: 58 ohm at 915 MHz against the diode's 650 ohm
Xgate_feed IDRV GATE VSS rppd w=1u l=3.8u ; 1 kohm: 20 times the input, and about 40 ns with the blocks

* Common-source device
Xcommon_source MID GATE VSS VSS sg13_lv_nmos w=240u l=0.13u ng=48 ; 240 um: about 70 mS at 4.5 mA, in moderate inversion

* Cascode device
Xcascode DRAIN VCASD MID VSS sg13_hv_nmos w=400u l=0.45u ng=50 ; 400 um: 11 uA/um keeps its Vgs low enough for the lv drain at ss_hot

* Load resistor
Xload VDD DRAIN VSS rppd w=10u l=6u ; 165 ohm: 0.74 V drop at 4.5 mA leaves the stack its headroom at 1.8 V

* Shunt feedback
Xfeedback DRAIN FEEDBACK VSS rppd w=4u l=9u ; 600 ohm: about 11 dB of voltage gain into the output gate
Xfeedback_block FEEDBACK GATE cap_cmim w=32u l=32u ; 1.5 pF: 116 ohm beside the 600 ohm

* Interstage DC block
Xoutput_block DRAIN OUT cap_cmim w=73u l=73u ; 8 pF: 22 ohm against the 0.7 pF output gate

* Wire loads
Xwire_gate GATE VSS cparasitic c=20f
Xwire_drain DRAIN VSS cparasitic c=30f
Xwire_mid MID VSS cparasitic c=10f

.ends pa_driver
