* Terminal pairs of every lv device

* Each pair between distinct nodes, bulk included, as a magnitude: a device
* whose source is its bulk has three. The MID follower's gate-to-bulk pair is
* output_ds, and the reference's drain-to-bulk pair is detect_db. Included in
* the control section of a deck that saved these nodes.
let output_dg = abs(v(xapplication.xamplifier.mid) - v(xapplication.xamplifier.gate))
let output_ds = abs(v(xapplication.xamplifier.mid) - v(xapplication.vsspa_pad))
let output_gs = abs(v(xapplication.xamplifier.gate) - v(xapplication.vsspa_pad))
let replica_dg = abs(v(xapplication.xamplifier.xcore.replica_mid) - v(xapplication.xamplifier.xcore.irep))
let replica_ds = abs(v(xapplication.xamplifier.xcore.replica_mid) - v(xapplication.vsspa_pad))
let replica_gs = abs(v(xapplication.xamplifier.xcore.irep) - v(xapplication.vsspa_pad))
let driver_dg = abs(v(xapplication.xamplifier.xdriver.mid) - v(xapplication.xamplifier.xdriver.gate))
let driver_ds = abs(v(xapplication.xamplifier.xdriver.mid) - v(xapplication.vss_pad))
let driver_gs = abs(v(xapplication.xamplifier.xdriver.gate) - v(xapplication.vss_pad))
let driver_replica_gs = abs(v(xapplication.xamplifier.idrv) - v(xapplication.vss_pad))
let detect_dg = abs(v(xapplication.xamplifier.xprotect.feed) - v(xapplication.xamplifier.mid))
let detect_ds = abs(v(xapplication.xamplifier.xprotect.feed) - v(xapplication.xamplifier.xprotect.hold_mid))
let detect_db = abs(v(xapplication.xamplifier.xprotect.feed) - v(xapplication.vsspa_pad))
let detect_gs = abs(v(xapplication.xamplifier.mid) - v(xapplication.xamplifier.xprotect.hold_mid))
let detect_sb = abs(v(xapplication.xamplifier.xprotect.hold_mid) - v(xapplication.vsspa_pad))
let reference_dg = abs(v(xapplication.xamplifier.xprotect.feed) - v(xapplication.xamplifier.xprotect.reference_gate))
let reference_ds = abs(v(xapplication.xamplifier.xprotect.feed) - v(xapplication.xamplifier.xprotect.reference_mid))
let reference_gs = abs(v(xapplication.xamplifier.xprotect.reference_gate) - v(xapplication.xamplifier.xprotect.reference_mid))
let reference_gb = abs(v(xapplication.xamplifier.xprotect.reference_gate) - v(xapplication.vsspa_pad))
let reference_sb = abs(v(xapplication.xamplifier.xprotect.reference_mid) - v(xapplication.vsspa_pad))
