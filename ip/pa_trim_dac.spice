* Trim current DAC

.subckt pa_trim_dac IREF IREP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ENB VDD VSS

* reference diode
Xdiode IREF IREF VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; 20 uA at about 0.2 V overdrive

* enable
Xen_p ENI ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xen_n ENI ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xbias_off IREF ENI VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; holds every source off when disabled
Xout_off IREP ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; pulls the replica gate to VSS

* base source, 0.55 of nominal
Xbase BASE IREF VDD VDD sg13_hv_pmos w=154u l=2u ng=16 ; 77 uA, 3.85 times the diode
Xbase_switch IREP ENB BASE BASE sg13_hv_pmos w=64u l=0.45u ng=8 ; on while enabled, own well

* bit inverters
Xinv0_p SELECT0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinv0_n SELECT0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xinv1_p SELECT1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinv1_n SELECT1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xinv2_p SELECT2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinv2_n SELECT2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xinv3_p SELECT3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinv3_n SELECT3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
Xinv4_p SELECT4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
Xinv4_n SELECT4 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; logic

* Binary-weighted sources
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

* wire loads
Xwire_iref IREF VSS cparasitic c=100f
Xwire_irep IREP VSS cparasitic c=150f
Xwire_select4 SELECT4 VSS cparasitic c=20f

.ends pa_trim_dac
