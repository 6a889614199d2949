* Trim search

* Readings at codes 8 and 24, at 27 C and 2.0 V, RF off
* Each run starts from the settled bias, which the fixture's hints give the
* operating point, so 0.4 us is enough; the trim bench's readings at 0.4 us
* equal those at 1.5 us (runs/trim_cost.md).
alterparam trimming=1
alterparam code=8
reset
option temp=27
tran 1n 0.4u 0 10n
meas tran trim_reading_low avg i(vvddpa) from=0.1u to=0.4u
set trim_low = "$&trim_reading_low"
alterparam code=24
reset
option temp=27
tran 1n 0.4u 0 10n
meas tran trim_reading_high avg i(vvddpa) from=0.1u to=0.4u
set trim_high = "$&trim_reading_high"

* Interpolation to the 7.0 mA target
* Readings are kept as variables, because each run starts a new plot.
let trim_low = -$trim_low
let trim_high = -$trim_high
let trim_low_ma = 1000*trim_low
let trim_high_ma = 1000*trim_high
* Readings within 1% of each other leave no slope, as in the production
* procedure, and the search stops with an error.
if abs(trim_high - trim_low) < 0.01*(trim_high + trim_low)/2
  echo "Error: trim readings at codes 8 and 24 are equal"
  quit 1
end
let trim_exact = 8 + (7.0e-3 - trim_low)*(24 - 8)/(trim_high - trim_low)
let trim_code = floor(trim_exact + 0.5)
if trim_code < 0
  let trim_code = 0
end
if trim_code > 31
  let trim_code = 31
end
print trim_low_ma trim_high_ma
print trim_code
set trim_word = "$&trim_code"

* Code held at the corner
alterparam trimming=0
alterparam code=$trim_word
reset
