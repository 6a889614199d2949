* Driver stage

.subckt pa_driver IN OUT VCASD IDRV VDD VSS

* Input termination
* 108 ohm in parallel with the amplifier holds the match when gm falls at
* ss_hot, and leaves the voltage gain to the feedback resistor.
Xinput_shunt IN VSS VSS rppd w=4u l=1.4u ; 108 ohm

* Input DC block
Xinput_block IN GATE cap_cmim w=63u l=63u ; 6 pF: 29 ohm at 915 MHz, small beside the 50 ohm match

* Gate bias replica
Xreplica IDRV IDRV VSS VSS sg13_lv_nmos w=2.67u l=0.13u ng=1 ; 1/90 of the common-source device, so 50 uA of IDRV sets 4.5 mA
Xgate_feed IDRV GATE VSS rppd w=0.5u l=9.5u ; 5 kohm: far above the input, and 60 ns with the two 6 pF blocks

* Common-source device
Xcommon_source MID GATE VSS VSS sg13_lv_nmos w=240u l=0.13u ng=48 ; 240 um: about 70 mS at 4.5 mA, in moderate inversion

* Cascode device
Xcascode DRAIN VCASD MID VSS sg13_hv_nmos w=400u l=0.45u ng=50 ; 400 um: 11 uA/um keeps its Vgs low enough for the lv drain at ss_hot

* Load resistor
Xload VDD DRAIN VSS rppd w=10u l=6u ; 165 ohm: 0.74 V drop at 4.5 mA leaves the stack its headroom at 1.8 V

* Shunt feedback
Xfeedback DRAIN FEEDBACK VSS rppd w=4u l=9u ; 600 ohm: about 11 dB of voltage gain into the output gate
Xfeedback_block FEEDBACK GATE cap_cmim w=63u l=63u ; 6 pF: blocks the drain voltage from the gate bias

* Interstage DC block
Xoutput_block DRAIN OUT cap_cmim w=73u l=73u ; 8 pF: 22 ohm against the 0.7 pF output gate

* Wire loads
Xwire_gate GATE VSS cparasitic c=20f
Xwire_drain DRAIN VSS cparasitic c=30f
Xwire_mid MID VSS cparasitic c=10f

.ends pa_driver
