* Load mismatch protection

.subckt pa_protect RFIN MID DRAIN VCASO VCASD IPROT ENB VDD VSS VSSPA

* How it works
* Two source followers charge two hold nodes: an lv one to the output lv
* drain peak (MID) and an hv one to a capacitive tap of the drain peak, each
* less its Vgs. Each is compared with a matched follower on a cascode gate,
* the lv one on VCASD and the hv one on VCASO, so that the Vgs cancel. Above
* either trip a pair steers current into CTRL, which turns on a shunt across
* the amplifier input. CTRL integrates, so the loop settles at the trip.

* Bias
* IPROT is 5 uA from the flat reference, and nothing flows while EN is low.
Xbias_diode IPROT IPROT VSSPA VSSPA sg13_hv_nmos w=2u l=2u ng=1 ; 5 uA in moderate inversion
Xhold_sink HOLD IPROT VSSPA VSSPA sg13_hv_nmos w=1u l=2u ng=1 ; 2.5 uA: the hold node falls 5 V/us once the peak drops
Xreference_sink REFERENCE IPROT VSSPA VSSPA sg13_hv_nmos w=1u l=2u ng=1 ; 2.5 uA, as the hold sink, so the followers' Vgs match
Xhold_mid_sink HOLD_MID IPROT VSSPA VSSPA sg13_hv_nmos w=1u l=2u ng=1 ; 2.5 uA, as the hold sink
Xreference_mid_sink REFERENCE_MID IPROT VSSPA VSSPA sg13_hv_nmos w=1u l=2u ng=1 ; 2.5 uA, as the MID hold sink
Xtail TAIL IPROT VSSPA VSSPA sg13_hv_nmos w=2u l=2u ng=1 ; 5 uA, a copy of the diode: sets the pair's gain and the mirror's top
Xtail_mid TAIL_MID IPROT VSSPA VSSPA sg13_hv_nmos w=2u l=2u ng=1 ; 5 uA, as the tap pair's tail
Xrelease CTRL IPROT VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; 5 uA, the mirror's output with a pair balanced, so each trip sits where its pair balances; at 1.2 uA the pairs' leakage crept the loop on into 50 ohm at 85 C

* Tap follower and its reference
Xdetect_tap VDD TAP HOLD VSSPA sg13_hv_nmos w=4u l=0.45u ng=1 ; hv: the tap swings about 1.3 V either side of REFERENCE when unprotected
Xhold HOLD VSSPA cap_cmim w=18u l=18u ; 0.48 pF: 6 mV of droop a carrier cycle
Xreference VDD VCASO REFERENCE VSSPA sg13_hv_nmos w=4u l=0.45u ng=1 ; matches the tap follower
Xreference_cap REFERENCE VSSPA cap_cmim w=18u l=18u ; 0.48 pF, as the hold node, against the VCASO ripple

* MID follower and its reference
* Both lv, drains on FEED near VCASD, because from VDD the MID follower's
* gate-drain pair would reach 2.2 V when MID is low. Against the hv reference
* an lv follower tripped 0.10 V lower at 85 C than at -20 C; against its own
* match, 0.07 V lower. The reference's gate alone follows VCASD, through a
* filter to VSSPA.
Xdetect_mid FEED MID HOLD_MID VSSPA sg13_lv_nmos w=16u l=0.13u ng=1 ; wide, so that it reads MID's narrow peaks
Xhold_mid HOLD_MID VSSPA cap_cmim w=18u l=18u ; 0.48 pF, as the tap's hold node
Xreference_mid FEED REFERENCE_GATE REFERENCE_MID VSSPA sg13_lv_nmos w=2u l=0.13u ng=1 ; an eighth of the follower: MID trips near 1.35 V at ff_cold, and into 50 ohm at 0 dBm its source sits about 0.05 V over the MID hold node there and 0.03 V at ff, 2.2 V, 85 C
Xreference_mid_cap REFERENCE_MID VSSPA cap_cmim w=18u l=18u ; 0.48 pF, as the MID hold node

* Drain tap
* The tap sits on REFERENCE, so it trips where its peak exceeds REFERENCE by
* one follower Vgs; that Vgs falls with heat and with fast devices, as VCASO
* does, and so does the hv gate-drain limit of the drain swing.
Xtap_top DRAIN TAP cap_cmim w=6.8u l=6.8u ; 69 fF: with the bottom, 0.37 of the drain swing; 0.33 did not trip at tt
Xtap_bottom TAP VSSPA cap_cmim w=8.5u l=8.5u ; 108 fF; the 42 fF in series loads the drain with 4.1 kohm at 915 MHz
Xtap_bias TAP REFERENCE VSSPA rhigh w=0.5u l=75u ; about 240 kohm: 40 ns with the tap, so it sets only the DC

* Comparator
Xpair_hold PAIR_LOAD HOLD TAIL VSSPA sg13_hv_nmos w=4u l=1u ng=1 ; moderate inversion at 2.5 uA, for gain near the trip
Xpair_reference VDD REFERENCE TAIL VSSPA sg13_hv_nmos w=4u l=1u ng=1 ; matches the hold side
Xpair_mid_hold PAIR_LOAD HOLD_MID TAIL_MID VSSPA sg13_hv_nmos w=4u l=1u ng=1 ; as the tap pair, into the same mirror
Xpair_mid_reference VDD REFERENCE_MID TAIL_MID VSSPA sg13_hv_nmos w=4u l=1u ng=1 ; matches its hold side
Xload_diode PAIR_LOAD PAIR_LOAD VDD VDD sg13_hv_pmos w=2u l=1u ng=1 ; mirror input, half the output's width
Xload_mirror CTRL PAIR_LOAD VDD VDD sg13_hv_pmos w=4u l=1u ng=1 ; twice the hold sides, 10 uA from one pair fully on; the first cut, 20 uA with no zero, overshot (doc/design_notes.md)

* Loop filter
* The integrator sets the settled level; the 100 kohm zero gives the loop its
* phase margin, so a 1 dB step of the source settles without ringing.
Xfilter_cap FILTER VSS cap_cmim w=36u l=36u ; 1.9 pF: 2.6 V/us from one pair fully on, less the release
Xfilter_zero CTRL FILTER VSS rhigh w=0.5u l=31u ; about 100 kohm
Xoff CTRL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the shunt off while disabled; discharges 1.9 pF in well under 1 us

* Input shunt
* hv, because CTRL reaches VDD; with its gate at VSS it stays off through the
* 0.3 V input swing at 0 dBm.
Xshunt RFIN CTRL VSS VSS sg13_hv_nmos w=150u l=0.45u ng=10 ; a fixed 15 ohm took the hv gate peak at 3:1, 135 deg, from 4.8 to 2.5 V

* MID follower feed
* A PMOS copy of the two MID sinks supplies the followers, and an anchor
* resistor holds FEED near VCASD, so that VCASD, the driver's cascode gate,
* carries only the copy's error and none of the followers' RF. Drawn from
* VCASD, their 4.3 uA lowered it 13 mV and P1dB 0.2 dB at ss_hot. The block
* comes after the others, so that they keep their mismatch draws.
Xfeed_sink_hold FEED_GATE IPROT VSSPA VSSPA sg13_hv_nmos w=1u l=2u ng=1 ; copy of the MID hold sink
Xfeed_sink_reference FEED_GATE IPROT VSSPA VSSPA sg13_hv_nmos w=1u l=2u ng=1 ; copy of the MID reference sink
Xfeed_diode FEED_GATE FEED_GATE VDD VDD sg13_hv_pmos w=10u l=2u ng=1 ; at the density of the IPROT source
Xfeed_source FEED FEED_GATE VDD VDD sg13_hv_pmos w=10u l=2u ng=1 ; matches the diode, saturated with 0.45 V at 1.8 V
Xfeed_anchor FEED VCASD VSS rhigh w=0.5u l=8u ; about 26 kohm: the copy's 0.1 to 0.3 uA of excess lifts FEED under 10 mV
Xfeed_cap FEED VSSPA cap_cmim w=18u l=18u ; 0.48 pF: 360 ohm at 915 MHz against the anchor's 26 kohm

* MID reference gate filter
* VCASD is bypassed to VSS, and at full output VSSPA bounces against VSS
* through the bond wires. Straight on VCASD, the reference's gate-to-bulk
* pair reached 1.59 V at ff_cold, and its source rose 30 mV with the bounce.
Xgate_filter VCASD REFERENCE_GATE VSSPA rhigh w=0.5u l=16u ; about 50 kohm; the gate draws no DC
Xgate_filter_cap REFERENCE_GATE VSSPA cap_cmim w=18u l=18u ; 0.48 pF: 24 ns, the bounce down 140 times

* Wire loads
Xwire_mid MID VSSPA cparasitic c=10f ; route from the core's lv array
Xwire_tap TAP VSSPA cparasitic c=3f ; tap to follower
Xwire_ctrl CTRL VSS cparasitic c=10f ; route to the shunt at the input pad

.ends pa_protect
