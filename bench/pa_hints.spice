* Operating point hints

* The including deck sets supply, start, held_low and biased.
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
.nodeset v(xapplication.xamplifier.xbias.enable)={start*supply*(1 - held_low)}
+ v(xapplication.xamplifier.enb)={start*supply*held_low}
+ v(xapplication.xamplifier.xbias.flat_ngate)={0.84*biased}
+ v(xapplication.xamplifier.xbias.flat_pgate)={start*supply - 0.95*biased}
+ v(xapplication.xamplifier.xbias.flat_cascode)={1.27*biased}
+ v(xapplication.xamplifier.xbias.flat_drain)={0.42*biased}
+ v(xapplication.xamplifier.xbias.flat_out)={0.4*biased}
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
+ v(xapplication.xamplifier.mid)={0.7*biased}
+ v(xapplication.xamplifier.xprotect.feed)={1.35*biased}
+ v(xapplication.xamplifier.xprotect.reference_gate)={1.35*biased}
+ v(xapplication.xamplifier.xprotect.reference_mid)={0.85*biased}
