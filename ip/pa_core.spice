* Output core

.subckt pa_core GATE DRAIN VCASO IREF ENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSSPA MID

* Output common-source device
* Fingers of 8.96 um, the replica's, so that the replica sits in the same array
Xoutput_common_source MID GATE VSSPA VSSPA sg13_lv_nmos w=448u l=0.13u ng=50 ; 448 um: 7 mA quiescent near threshold, and the peak current at ss_hot with the gate under 1 V

* Output cascode devices
* The kit's hv model puts a fixed 35 ohm (RGO) in series with each device's gate,
* whatever its width. As one 1600 um device, the fast drain edge lifted its inner
* gate through Cgd and the lv drain rose 0.3 V above VCASO, so the cascode is ten
* devices, each with its own gate feed.
* The extracted core is simulated finger by finger, which leaves the gates
* almost no resistance, and K fell below zero. Each device therefore has a
* drawn 35 ohm gate resistor, about 3.7 ohm in all after extraction.
Xcascode_gate0 VCASO CASCODE_GATE0 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode0 DRAIN CASCODE_GATE0 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold
Xcascode_gate1 VCASO CASCODE_GATE1 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode1 DRAIN CASCODE_GATE1 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold
Xcascode_gate2 VCASO CASCODE_GATE2 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode2 DRAIN CASCODE_GATE2 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold
Xcascode_gate3 VCASO CASCODE_GATE3 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode3 DRAIN CASCODE_GATE3 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold
Xcascode_gate4 VCASO CASCODE_GATE4 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode4 DRAIN CASCODE_GATE4 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold
Xcascode_gate5 VCASO CASCODE_GATE5 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode5 DRAIN CASCODE_GATE5 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold
Xcascode_gate6 VCASO CASCODE_GATE6 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode6 DRAIN CASCODE_GATE6 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold
Xcascode_gate7 VCASO CASCODE_GATE7 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode7 DRAIN CASCODE_GATE7 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold
Xcascode_gate8 VCASO CASCODE_GATE8 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode8 DRAIN CASCODE_GATE8 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold
Xcascode_gate9 VCASO CASCODE_GATE9 VSSPA rsil w=2u l=8.8u ; 35 ohm gate stopper
Xoutput_cascode9 DRAIN CASCODE_GATE9 MID VSSPA sg13_hv_nmos w=160u l=0.45u ng=10 ; one tenth of 1600 um in fingers of 16 um, which reads about 100 mA at 0.8 V drain at ss_cold

* Cascode gate bypass
* The bypass returns to the output stage's own ground, because a bypass to the
* driver's ground closes a reverse path through the VSS bond wires (K fell to 0.4).
* Two pieces, because the kit allows no larger MIM than 5625 um2
Xgate_bypass0 VCASO VSSPA cap_cmim w=58u l=58u ; 5 pF, with the other piece 10 pF: settles the string tap in under 0.1 us
Xgate_bypass1 VCASO VSSPA cap_cmim w=58u l=58u ; 5 pF
Xdrain_coupling DRAIN VCASO cap_cmim w=11.5u l=11.5u ; 0.2 pF: VCASO follows under 2% of the drain swing, which keeps the hv drain-source peak under 5.3 V cycle by cycle and costs 0.31 dB of P1dB at ss_hot; 0.3 pF cost 0.47 dB (runs/coupling.md)

* Drain snubber
* On the extracted core the drain node and the 1 nH VDDPA wire resonate near
* 6 GHz, and the wiring's 231 fF from DRAIN to MID feeds that back to the
* cascode source: K fell to 0.02 at ff_cold. A series RC damps the resonance; by
* its conductance at 915 MHz it takes about 0.7% of the output power.
Xsnubber_cap DRAIN SNUBBER cap_cmim w=11.6u l=11.6u ; 0.2 pF: 130 ohm at 6 GHz, 870 ohm at 915 MHz
Xsnubber_res SNUBBER VSSPA VSSPA rsil w=2u l=26u ; 95 ohm, near the drain node's impedance at 6 GHz

* Replica at 1/50
* The replica has its own cascode on VCASO, so that its lv drain sits at the
* output lv drain over process, temperature and supply. A replica diode held
* its drain at its own gate voltage, 0.05 V under the output lv drain at ss and
* 0.22 V under it at ff. The gap closed at ss_cold, and a held code lost 4%.
Xreplica_cascode REPLICA_TOP VCASO REPLICA_MID VSSPA sg13_hv_nmos w=32u l=0.45u ng=2 ; two of the output cascode's 100 fingers
Xreplica REPLICA_MID IREP VSSPA VSSPA sg13_lv_nmos w=8.96u l=0.13u ng=1 ; one of the output device's 50 fingers
* While VCASO is still low the replica cascode is off, and the DAC current had
* no path: the start-up bench stalled as the supply ramp passed 1 V.
Xreplica_bleed REPLICA_TOP VDD REPLICA_MID VSSPA sg13_hv_nmos w=1u l=20u ng=1 ; 0.4 uA in operation, 0.3% of the replica current
Xreplica_feed IREP GATE VSSPA rppd w=1u l=9.5u b=0 ; 2.5 kohm, 25 ns with the gate and the 8 pF interstage block
* The replica gate is a high-impedance node, and without the bypass the RF on
* the output gate reached it through the feed and lowered the gate bias.
Xreplica_bypass IREP VSSPA cap_cmim w=51u l=51u ; 4 pF: 43 ohm at 915 MHz, 1/60 of the gate swing through the feed

* Replica gate shift
* The replica gate sits a flat 0.34 V under the DAC output, so that the replica
* cascode keeps its drain above its source. A source above and a sink below
* carry the shift current, so the whole DAC current reaches the replica.
Xshift REPLICA_TOP IREP VSSPA rppd w=1u l=32u b=0 ; 8.4 kohm: 0.34 V at 40 uA, and the DAC keeps 0.6 V of headroom at ss_cold
Xshift_source REPLICA_TOP IREF VDD VDD sg13_hv_pmos w=70u l=2u ng=10 ; 40 uA, ten unit fingers
Xshift_mirror_source SHIFT_GATE IREF VDD VDD sg13_hv_pmos w=70u l=2u ng=10 ; 40 uA, ten unit fingers
Xshift_diode SHIFT_GATE SHIFT_GATE VSSPA VSSPA sg13_hv_nmos w=32u l=2u ng=4 ; 40 uA in moderate inversion
Xshift_sink IREP SHIFT_GATE VSSPA VSSPA sg13_hv_nmos w=32u l=2u ng=4 ; copy of the diode

* DAC reference diode
* The DAC unit is one finger of 7 um by 2 um, 4 uA at 24 uA of IREF.
Xdac_diode IREF IREF VDD VDD sg13_hv_pmos w=42u l=2u ng=6 ; six unit fingers, 24 uA at about 0.2 V overdrive

* DAC enable
Xenable_p ENI ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xenable_n ENI ENB VSSPA VSSPA sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xdac_off IREF ENI VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; holds every source off when disabled
Xreplica_off IREP ENB VSSPA VSSPA sg13_hv_nmos w=2u l=0.45u ng=1 ; pulls the replica gate to VSSPA

* DAC base source
* Code 13 gives 35 units, 140 uA, the 7 mA target at nominal IREF. Codes 0 to
* 31 then give 0.63 to 1.51 of that, with an LSB of 2.9%, which covers the
* mismatch samples with margin at both ends.
Xbase BASE IREF VDD VDD sg13_hv_pmos w=154u l=2u ng=22 ; twenty-two unit fingers, 88 uA
Xbase_switch REPLICA_TOP ENB BASE BASE sg13_hv_pmos w=88u l=0.45u ng=4 ; on while enabled, own well, four fingers of 22 um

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
Xsource0 DRAIN0 IREF VDD VDD sg13_hv_pmos w=7u l=2u ng=1 ; one unit finger, 4 uA
Xswitch0 REPLICA_TOP SELECT0 DRAIN0 DRAIN0 sg13_hv_pmos w=4u l=0.45u ng=1 ; own well, no body effect
Xsource1 DRAIN1 IREF VDD VDD sg13_hv_pmos w=14u l=2u ng=2 ; two unit fingers
Xswitch1 REPLICA_TOP SELECT1 DRAIN1 DRAIN1 sg13_hv_pmos w=8u l=0.45u ng=1 ; twice the width, one finger
Xsource2 DRAIN2 IREF VDD VDD sg13_hv_pmos w=28u l=2u ng=4 ; four unit fingers
Xswitch2 REPLICA_TOP SELECT2 DRAIN2 DRAIN2 sg13_hv_pmos w=16u l=0.45u ng=1 ; four times the width, one finger
Xsource3 DRAIN3 IREF VDD VDD sg13_hv_pmos w=56u l=2u ng=8 ; eight unit fingers
Xswitch3 REPLICA_TOP SELECT3 DRAIN3 DRAIN3 sg13_hv_pmos w=32u l=0.45u ng=2 ; eight times the width, two fingers of 16 um
Xsource4 DRAIN4 IREF VDD VDD sg13_hv_pmos w=112u l=2u ng=16 ; sixteen unit fingers
Xswitch4 REPLICA_TOP SELECT4 DRAIN4 DRAIN4 sg13_hv_pmos w=64u l=0.45u ng=4 ; sixteen times the width, four fingers of 16 um

.ends pa_core
