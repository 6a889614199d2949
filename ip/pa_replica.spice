* Output device replica

.subckt pa_replica IREP GATE VSS

* lv diode at 1/50
Xdiode IREP IREP VSS VSS sg13_lv_nmos w=8.96u l=0.13u ng=2 ; output lv device 448u over 50

* gate feed
Xgate IREP GATE VSS rppd w=1u l=19u b=0 ; 5 kohm, 45 ns with the gate and the 8 pF interstage block

* wire loads
Xwire_irep IREP VSS cparasitic c=20f
Xwire_gate GATE VSS cparasitic c=50f

.ends pa_replica
