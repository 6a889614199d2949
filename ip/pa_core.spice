* Output core

.subckt pa_core GATE DRAIN VCASO IREF ENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSSPA

* Output common-source device
* Fingers of 4.48 um, the replica's, so that the replica sits in the same array
Xoutput_common_source MID GATE VSSPA VSSPA sg13_lv_nmos w=448u l=0.13u ng=100 ; 448 um: 7 mA quiescent near threshold, and the peak current at ss_hot with the gate under 1 V

* Output cascode device
Xoutput_cascode DRAIN VCASO MID VSSPA sg13_hv_nmos w=1600u l=0.45u ng=200 ; 1600 um: the headroom bench reads about 100 mA at 0.8 V drain at ss_cold, well above the 40 mA peak

* Cascode gate bypass
* The bypass returns to the output stage's own ground, because a bypass to the
* driver's ground closes a reverse path through the VSS bond wires (K fell to 0.4).
Xgate_bypass VCASO VSSPA cap_cmim w=59u l=59u m=4 ; 21 pF, in four pieces under the largest MIM the kit allows

* Replica diode at 1/50
Xreplica IREP IREP VSSPA VSSPA sg13_lv_nmos w=8.96u l=0.13u ng=2 ; two of the output device's 100 fingers
Xreplica_feed IREP GATE VSSPA rppd w=1u l=19u b=0 ; 5 kohm, 45 ns with the gate and the 8 pF interstage block

* DAC reference diode
Xdac_diode IREF IREF VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; 20 uA at about 0.2 V overdrive

* DAC enable
Xenable_p ENI ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xenable_n ENI ENB VSSPA VSSPA sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xdac_off IREF ENI VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; holds every source off when disabled
Xreplica_off IREP ENB VSSPA VSSPA sg13_hv_nmos w=2u l=0.45u ng=1 ; pulls the replica gate to VSSPA

* DAC base source, 0.55 of nominal
Xbase BASE IREF VDD VDD sg13_hv_pmos w=154u l=2u ng=16 ; 77 uA, 3.85 times the diode
Xbase_switch IREP ENB BASE BASE sg13_hv_pmos w=64u l=0.45u ng=8 ; on while enabled, own well

* DAC bit inverters
Xinvert0_p SELECT0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinvert0_n SELECT0 TRIM0 VSSPA VSSPA sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xinvert1_p SELECT1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinvert1_n SELECT1 TRIM1 VSSPA VSSPA sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xinvert2_p SELECT2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinvert2_n SELECT2 TRIM2 VSSPA VSSPA sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xinvert3_p SELECT3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinvert3_n SELECT3 TRIM3 VSSPA VSSPA sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xinvert4_p SELECT4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinvert4_n SELECT4 TRIM4 VSSPA VSSPA sg13_hv_nmos w=1u l=0.45u ng=1 ; logic

* DAC binary-weighted sources
* Each weight is one device of 2^k unit fingers. The kit's mismatch scales
* with the whole gate area, so a weight has the spread of 2^k separate units,
* and the transient benches run several times faster than with 31 instances.
Xsource0 DRAIN0 IREF VDD VDD sg13_hv_pmos w=9.5u l=2u ng=1 ; 4.74 uA, 0.2375 of the diode
Xswitch0 IREP SELECT0 DRAIN0 DRAIN0 sg13_hv_pmos w=4u l=0.45u ng=1 ; own well, no body effect
Xsource1 DRAIN1 IREF VDD VDD sg13_hv_pmos w=19u l=2u ng=2 ; two units
Xswitch1 IREP SELECT1 DRAIN1 DRAIN1 sg13_hv_pmos w=8u l=0.45u ng=2 ; two units
Xsource2 DRAIN2 IREF VDD VDD sg13_hv_pmos w=38u l=2u ng=4 ; four units
Xswitch2 IREP SELECT2 DRAIN2 DRAIN2 sg13_hv_pmos w=16u l=0.45u ng=4 ; four units
Xsource3 DRAIN3 IREF VDD VDD sg13_hv_pmos w=76u l=2u ng=8 ; eight units
Xswitch3 IREP SELECT3 DRAIN3 DRAIN3 sg13_hv_pmos w=32u l=0.45u ng=8 ; eight units
Xsource4 DRAIN4 IREF VDD VDD sg13_hv_pmos w=152u l=2u ng=16 ; sixteen units
Xswitch4 IREP SELECT4 DRAIN4 DRAIN4 sg13_hv_pmos w=64u l=0.45u ng=16 ; sixteen units

.ends pa_core
