* Amplifier netlist

.include ../ip/pa_bias.spice
.include ../ip/pa_trim_dac.spice
.include ../ip/pa_replica.spice
.include ../ip/pa_driver.spice
.include ../ip/pa_output.spice
.include ../ip/pa_top.spice
.include ../ip/pa_choke.spice
.include ../ip/pa_trap.spice
.include pa_application.spice
