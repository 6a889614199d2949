* Core stack knee

* The core alone, its DAC disabled, so that the lv gate is held by the source.
* VCASO is held at 1.6 V, the cascode gate that pa_bias gives at ss_cold and 1.8 V
* in the headroom bench; the row is judged at that corner.

Vsupply vdd 0 {vdd}
Vcascode vcaso 0 1.6
Vgate gate 0 1.2
Vdrain drain 0 0.8
Xcore gate drain vcaso vdd vdd 0 0 0 0 0 vdd 0 mid pa_core

.control
set num_threads=1
op
let stack_ma_at_0v8 = -i(vdrain)*1e3
print stack_ma_at_0v8
.endc

.end
