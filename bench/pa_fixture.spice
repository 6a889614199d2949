* Bench fixture

.include pa_netlist.spice

* Fixture settings
* trimming selects the trim conditions (2.0 V on both supplies, enabled, no
* ramp), code the TRIM word, ramp the supply rise time and ramp_from the share
* of the supply that it starts at. With enable_low, EN is held low until
* enable_at.
.param trimming=0 code=16 ramp=1u ramp_from=1 enable_low=0 enable_at=1.1u
.param supply={trimming?2.0:vdd}
.param supply_pa={trimming?2.0:vddpa}
.param start={trimming ? 1 : ramp_from}
.param held_low={trimming ? 0 : enable_low}

* Operating point hints
* From all nodes at zero, Newton's iteration on this netlist diverges, and gmin
* stepping then follows a state of the flat reference that exists only under
* the stepping's shunts: the kick load passes about 0.2 uA at ss_cold, too
* little to lift the kick gate across a few megohm. There the stepping failed,
* and ngspice fell back to a transient operating point. The hints start the
* iteration near the settled bias of tt, in volts from VSS or from VDD so that
* one set serves every corner, or at the unpowered or disabled state when the
* supplies or EN start low. They choose no state, because the bias has only
* one: the operating point matches the end of a 1.5 us transient within 1 mV
* at every corner.
.param biased={start*(1 - held_low)}
.nodeset v(xapplication.xamplifier.xbias.enable)={start*supply*(1 - held_low)}
+ v(xapplication.xamplifier.enb)={start*supply*held_low}
+ v(xapplication.xamplifier.xbias.flat_ngate)={0.84*biased}
+ v(xapplication.xamplifier.xbias.flat_pgate)={start*supply - 0.95*biased}
+ v(xapplication.xamplifier.xbias.gm_ngate)={0.96*biased}
+ v(xapplication.xamplifier.xbias.gm_pgate)={start*supply - 0.97*biased}
+ v(xapplication.xamplifier.xbias.string_gate)={start*supply - 0.95*biased}
+ v(xapplication.xamplifier.xbias.string_foot)={0.8*biased}
+ v(xapplication.xamplifier.vcaso)={1.6*biased}
+ v(xapplication.xamplifier.vcasd)={1.35*biased}
+ v(xapplication.xamplifier.iref)={start*supply - 0.95*biased}
+ v(xapplication.xamplifier.idrv)={0.58*biased}
+ v(xapplication.xamplifier.gate)={0.55*biased}
+ v(xapplication.xamplifier.xdriver.gate)={0.58*biased}
+ v(xapplication.xamplifier.xdriver.mid)={0.38*biased}
+ v(xapplication.xamplifier.xdriver.drain)={start*supply - 0.6*biased}
+ v(xapplication.xamplifier.xcore.irep)={0.55*biased}
+ v(xapplication.xamplifier.xcore.replica_top)={0.88*biased}
+ v(xapplication.xamplifier.xcore.replica_mid)={0.66*biased}
+ v(xapplication.xamplifier.xcore.shift_gate)={0.84*biased}
+ v(xapplication.xamplifier.xcore.mid)={0.7*biased}

* Supplies
Vvdd vdd_board 0 dc {supply} pwl(0 {start*supply} {ramp} {supply})
Vvddpa vddpa_board 0 dc {supply_pa} pwl(0 {start*supply_pa} {ramp} {supply_pa})

* Enable pin
* Driven from a CMOS output referred to VDD through 1 kohm, with a 1 ns edge
Ven en_source 0 dc {supply} pwl(0 {(1 - held_low)*start*supply} {ramp} {(1 - held_low)*supply} {enable_at} {(1 - held_low)*supply} {enable_at + 1n} {supply})
Ren en_source en 1k

* Trim pins
Vtrim0 trim0_source 0 dc {supply*(floor(code/1) - 2*floor(code/2))} pwl(0 {start*supply*(floor(code/1) - 2*floor(code/2))} {ramp} {supply*(floor(code/1) - 2*floor(code/2))})
Vtrim1 trim1_source 0 dc {supply*(floor(code/2) - 2*floor(code/4))} pwl(0 {start*supply*(floor(code/2) - 2*floor(code/4))} {ramp} {supply*(floor(code/2) - 2*floor(code/4))})
Vtrim2 trim2_source 0 dc {supply*(floor(code/4) - 2*floor(code/8))} pwl(0 {start*supply*(floor(code/4) - 2*floor(code/8))} {ramp} {supply*(floor(code/4) - 2*floor(code/8))})
Vtrim3 trim3_source 0 dc {supply*(floor(code/8) - 2*floor(code/16))} pwl(0 {start*supply*(floor(code/8) - 2*floor(code/16))} {ramp} {supply*(floor(code/8) - 2*floor(code/16))})
Vtrim4 trim4_source 0 dc {supply*(floor(code/16) - 2*floor(code/32))} pwl(0 {start*supply*(floor(code/16) - 2*floor(code/32))} {ramp} {supply*(floor(code/16) - 2*floor(code/32))})
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k

* Application circuit
Xapplication rfin rfout vdd_board vddpa_board en trim0 trim1 trim2 trim3 trim4 pa_application
