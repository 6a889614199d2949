* Output stack

.subckt pa_output IN DRAIN VCASO VSS

* Common-source device
Xcommon_source MID IN VSS VSS sg13_lv_nmos w=448u l=0.13u ng=128 ; 448 um: 7 mA quiescent near threshold, and the peak current at ss_hot with the gate under 1 V

* Cascode device
Xcascode DRAIN VCASO MID VSS sg13_hv_nmos w=1600u l=0.45u ng=200 ; 1600 um: the headroom bench reads about 100 mA at 0.8 V drain at ss_cold, well above the 40 mA peak

* Cascode gate bypass
* The bypass returns to the output stage's own ground, because a bypass to the
* driver's ground closes a reverse path through the VSS bond wires (K fell to 0.4).
Xgate_bypass VCASO VSS cap_cmim w=118u l=118u ; 21 pF

* Wire loads
Xwire_mid MID VSS cparasitic c=30f
Xwire_drain DRAIN VSS cparasitic c=60f
Xwire_gate IN VSS cparasitic c=25f

.ends pa_output
