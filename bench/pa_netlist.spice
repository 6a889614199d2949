* Amplifier netlist

.include ../ip/pa_bias.spice
.include ../ip/pa_driver.spice
.include ../ip/pa_core.spice
.include ../ip/pa_protect.spice
.include ../ip/pa_top.spice
.include ../ip/pa_choke.spice
.include ../ip/pa_trap.spice
.include pa_application.spice
