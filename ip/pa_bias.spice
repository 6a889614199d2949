* Bias generator
.subckt pa_bias EN ENB IREF IDRV VCASO VCASD IPROT VDD VSS

* Enable buffer
XinvN1 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; hv because VDD reaches 2.2 V
XinvP1 ENB EN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; drives about 0.1 pF in a few ns
XinvN2 enable ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; two gates of load
XinvP2 enable ENB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; two gates of load

* Flat reference core
* The core runs in moderate inversion, so rsil and rppd share the resistance about equally
* rather than in the strong-inversion ratio; the mix was set by a temperature sweep at tt.
* The mix leans to rsil, so that IREF at tt and 2.0 V reads +1.5% at -20 C and +0.7% at
* 85 C: the replica-to-stack ratio rises 1.1% from 27 to 85 C at ff, and the held code
* drifts most there.
* XflatN2 and the IREF sink are cascoded from flat_cascode, a fixed 0.43 V over XflatN1's
* gate, so that neither drain follows the supply. Uncascoded, IREF rose 1.9% from 2.0 to
* 2.2 V; cascoded it rises 0.4%, the rest mostly XflatP1's drain.
XflatP1 flat_cascode flat_pgate VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; Vsg near 0.9 V at 20 uA for 1.8 V headroom
XflatP2 flat_pgate flat_pgate VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; matches XflatP1
XflatShift flat_cascode flat_ngate VSS rppd w=1u l=85u ; 22 kohm: 0.43 V at 20 uA, XflatP1 keeps 0.5 V at ss_cold
XflatN1 flat_ngate flat_ngate VSS VSS sg13_hv_nmos w=16u l=2u ng=2 ; 20 uA in moderate inversion
XflatN2 flat_drain flat_ngate flat_source VSS sg13_hv_nmos w=64u l=2u ng=8 ; four times XflatN1
XflatN2Cascode flat_pgate flat_cascode flat_drain VSS sg13_hv_nmos w=32u l=1u ng=4 ; holds the XflatN2 drain near 0.4 V and keeps 0.4 V itself at ss_cold
XflatRsil flat_source flat_mid VSS rsil w=0.5u l=210u ; 2.9 kohm at +3100 ppm/K, drawn folded
XflatRppd flat_mid VSS VSS rppd w=1u l=8.6u ; 2.3 kohm at +170 ppm/K, sets the flat mix

* Flat reference output
* The sink's drain sits 0.36 V up at ss_cold, against the 0.87 V of XflatN1's, so it is
* 4% wider than 1.2 times XflatN1 for the same 24 uA.
XflatOutCascode IREF flat_cascode flat_out VSS sg13_hv_nmos w=19.2u l=1u ng=2 ; half the sink's length, keeps 0.45 V at ss_cold
XflatOut flat_out flat_ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; sinks 1.2 times XflatN1's current, 24 uA, six DAC units of 4 uA

* Flat reference start-up and disable
XflatKickLoad flat_kick ENB VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 ; under 1 uA while enabled
XflatKickSense flat_kick flat_ngate VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; outsinks the load once running
XflatKick flat_pgate flat_kick VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; source on VSS, so it fires once VDD passes one threshold
XflatKickOff flat_kick ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the kick off when disabled
XflatOffN flat_ngate ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; gate to VSS when disabled
XflatOffP flat_pgate enable VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to VDD when disabled

* Protection bias
XflatProtect IPROT flat_pgate VDD VDD sg13_hv_pmos w=10u l=2u ng=1 ; a quarter of XflatP2, 5 uA

* Constant-gm reference core
XgmP1 gm_ngate gm_pgate VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; 25 uA a branch
XgmP2 gm_pgate gm_pgate VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; matches XgmP1
XgmN1 gm_ngate gm_ngate VSS VSS sg13_hv_nmos w=8u l=2u ng=1 ; 25 uA in strong inversion
XgmN2 gm_pgate gm_ngate gm_source VSS sg13_hv_nmos w=32u l=2u ng=4 ; four times XgmN1
XgmR gm_source VSS VSS rppd w=1u l=22.9u ; 6.0 kohm sets gm of XgmN1 and 50 uA at tt

* Constant-gm reference output
XgmOut IDRV gm_pgate VDD VDD sg13_hv_pmos w=160u l=2u ng=16 ; four times XgmP2 sources 100 uA

* Constant-gm start-up and disable
XgmKickLoad gm_kick ENB VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 ; under 1 uA while enabled
XgmKickSense gm_kick gm_ngate VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; outsinks the load once running
XgmKick gm_pgate gm_kick VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; source on VSS, as the flat kick
XgmKickOff gm_kick ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the kick off when disabled
XgmOffN gm_ngate ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; gate to VSS when disabled
XgmOffP gm_pgate enable VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to VDD when disabled

* Cascode gate string
* A copy of the flat reference runs through an rppd string into an hv diode
* at the output cascode's quiescent density. VCASO is then the cascode's own
* Vgs plus a flat 0.84 V, so the output lv drain holds its voltage over the
* supply, temperature and process. A divider on VDD moved that drain with the
* supply, and a part trimmed at 2.0 V drifted 9% at 1.8 V.
* The string source hangs on its own diode, because its 5 pF of gate on the
* core's node slowed the start-up by microseconds.
XstringSink string_gate flat_ngate VSS VSS sg13_hv_nmos w=16u l=2u ng=2 ; copy of XflatN1, 20 uA
XstringDiode string_gate string_gate VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; as XflatP2
XstringSource VCASO string_gate VDD VDD sg13_hv_pmos w=400u l=2u ng=40 ; ten times the diode, 200 uA
XstringOff string_gate enable VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; gate to VDD when disabled
XstringMid VCASO VCASD VSS rppd w=2u l=10.1u ; 1.35 kohm, output lv drain near 0.84 V
XstringLow VCASD string_foot VSS rppd w=2u l=21.7u ; 2.85 kohm, driver lv drain near 0.4 V
XstringFoot string_foot string_foot VSS VSS sg13_hv_nmos w=48u l=0.45u ng=6 ; 4.2 uA/um as the output cascode
XcapDriver VCASD VSS cap_cmim w=82u l=82u ; 10 pF
XpullOutput VCASO ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; discharges 10 pF in under 1 us
XpullDriver VCASD ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; discharges 10 pF in under 1 us

* Wire loads
XwireIref IREF VSS cparasitic c=10f ; route to the trim DAC mirror
XwireIdrv IDRV VSS cparasitic c=10f ; route to the driver replica
XwireIprot IPROT VSS cparasitic c=5f ; route to the protection
XwireVcaso VCASO VSS cparasitic c=10f ; route to the output hv gate
XwireVcasd VCASD VSS cparasitic c=10f ; route to the driver hv gate
XwireEnb ENB VSS cparasitic c=8f ; route to the DAC switches
XwireEn EN VSS cparasitic c=3f ; pin to buffer
XwireEnable enable VSS cparasitic c=3f ; two disable gates
XwireFlatGate flat_ngate VSS cparasitic c=3f ; across the block to the IREF sink
XwireFlatCascode flat_cascode VSS cparasitic c=3f ; across the block to the IREF sink cascode
XwireGmGate gm_pgate VSS cparasitic c=3f ; across the block to the IDRV source
.ends pa_bias
