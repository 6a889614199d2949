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
* biased is 1 with the supplies up and EN high, 0 when either starts low
.param biased={start*(1 - held_low)}
.include pa_hints.spice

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
