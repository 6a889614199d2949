* Load mismatch protection

.subckt pa_protect RFIN MID DRAIN VCASO VCASD IPROT ENB VDD VSS VSSPA

* How it works
* Two source followers charge one hold node to the larger of the output lv
* drain peak (MID) and a capacitive tap of the drain peak, each less a
* follower Vgs. An hv follower on VCASO, matched to the tap's, gives the
* reference, so the tap's trip follows the cascode gate. Above the trip a pair
* steers current into CTRL, which turns on a shunt across the amplifier input.
* CTRL integrates, so the loop settles with the hold node at the trip.

* Bias
* IPROT is 5 uA from the flat reference, and nothing flows while EN is low.
Xbias_diode IPROT IPROT VSSPA VSSPA sg13_hv_nmos w=2u l=2u ng=1 ; 5 uA in moderate inversion
Xhold_sink HOLD IPROT VSSPA VSSPA sg13_hv_nmos w=1u l=2u ng=1 ; 2.5 uA: the hold node falls 5 V/us once the peak drops
Xreference_sink REFERENCE IPROT VSSPA VSSPA sg13_hv_nmos w=1u l=2u ng=1 ; 2.5 uA, as the hold sink, so the followers' Vgs match
Xtail TAIL IPROT VSSPA VSSPA sg13_hv_nmos w=2u l=2u ng=1 ; 5 uA, a copy of the diode: sets the pair's gain and the mirror's top
Xrelease CTRL IPROT VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ; about 1.2 uA: releases the shunt in about 1 us

* Peak followers
* The MID follower is lv, so that its lower Vgs puts the MID trip near 1.3 V;
* an hv one tripped only at 1.74 V. Its drain is on VCASD, because from VDD its
* gate-drain pair would reach 2.2 V when MID is low.
Xdetect_mid VCASD MID HOLD VSSPA sg13_lv_nmos w=16u l=0.13u ng=1 ; MID trip 1.23 to 1.33 V at ff_cold; at 4 um the loop held the lv pair only at 1.69 V
Xdetect_tap VDD TAP HOLD VSSPA sg13_hv_nmos w=4u l=0.45u ng=1 ; hv: the tap swings about 1.3 V either side of REFERENCE when unprotected
Xhold HOLD VSSPA cap_cmim w=18u l=18u ; 0.48 pF: 6 mV of droop a carrier cycle

* Reference follower
Xreference VDD VCASO REFERENCE VSSPA sg13_hv_nmos w=4u l=0.45u ng=1 ; matches the tap follower
Xreference_cap REFERENCE VSSPA cap_cmim w=18u l=18u ; 0.48 pF, as the hold node, against the VCASO ripple

* Drain tap
* The tap sits on REFERENCE, so it trips where its peak exceeds REFERENCE by
* one follower Vgs; that Vgs falls with heat and with fast devices, as VCASO
* does, and so does the hv gate-drain limit of the drain swing.
Xtap_top DRAIN TAP cap_cmim w=6.5u l=6.5u ; 63 fF: with the bottom, 0.35 of the drain swing; 0.33 did not trip at tt
Xtap_bottom TAP VSSPA cap_cmim w=8.5u l=8.5u ; 108 fF; the 40 fF in series loads the drain with 4.4 kohm at 915 MHz
Xtap_bias TAP REFERENCE VSSPA rhigh w=0.5u l=75u ; about 240 kohm: 40 ns with the tap, so it sets only the DC

* Comparator
Xpair_hold PAIR_LOAD HOLD TAIL VSSPA sg13_hv_nmos w=4u l=1u ng=1 ; moderate inversion at 2.5 uA, for gain near the trip
Xpair_reference VDD REFERENCE TAIL VSSPA sg13_hv_nmos w=4u l=1u ng=1 ; matches the hold side
Xload_diode PAIR_LOAD PAIR_LOAD VDD VDD sg13_hv_pmos w=2u l=1u ng=1 ; mirror input, half the output's width
Xload_mirror CTRL PAIR_LOAD VDD VDD sg13_hv_pmos w=4u l=1u ng=1 ; twice the hold side, 10 uA at most; the first cut, 20 uA with no zero, overshot (doc/design_notes.md)

* Loop filter
* The integrator sets the settled level; the 100 kohm zero gives the loop its
* phase margin, so a 1 dB step of the source settles without ringing.
Xfilter_cap FILTER VSS cap_cmim w=36u l=36u ; 1.9 pF: 5 V/us at most
Xfilter_zero CTRL FILTER VSS rhigh w=0.5u l=31u ; about 100 kohm
Xoff CTRL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the shunt off while disabled; discharges 1.9 pF in well under 1 us

* Input shunt
* hv, because CTRL reaches VDD; with its gate at VSS it stays off through the
* 0.3 V input swing at 0 dBm.
Xshunt RFIN CTRL VSS VSS sg13_hv_nmos w=150u l=0.45u ng=10 ; a fixed 15 ohm took the hv gate peak at 3:1, 135 deg, from 4.8 to 2.5 V

* Wire loads
Xwire_mid MID VSSPA cparasitic c=10f ; route from the core's lv array
Xwire_tap TAP VSSPA cparasitic c=3f ; tap to follower
Xwire_ctrl CTRL VSS cparasitic c=10f ; route to the shunt at the input pad

.ends pa_protect
