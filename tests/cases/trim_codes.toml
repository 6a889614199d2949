# Trim code cases
# Currents in mA. A reading of "missing" stands for a reading that never came.

# known linear DAC, 4.0 + 0.2 * code
[[case]]
name = "rising_exact"
readings = [[8, 5.6], [24, 8.8]]
target = 7.0
code = 15

[[case]]
name = "rising_exact_high_first"
readings = [[24, 8.8], [8, 5.6]]
target = 7.0
code = 15

# falling DAC, 10.0 - 0.2 * code
[[case]]
name = "falling_exact"
readings = [[8, 8.4], [24, 5.2]]
target = 7.0
code = 15

[[case]]
name = "falling_exact_high_first"
readings = [[24, 5.2], [8, 8.4]]
target = 7.0
code = 15

# rounding, 4.0 + 0.25 * code
[[case]]
name = "round_down"
readings = [[8, 6.0], [24, 10.0]]
target = 7.1
code = 12

[[case]]
name = "round_up"
readings = [[8, 6.0], [24, 10.0]]
target = 7.15
code = 13

[[case]]
name = "falling_round_up"
readings = [[8, 9.0], [24, 5.0]]
target = 7.05
code = 16

# clamping
[[case]]
name = "clamp_low"
readings = [[8, 5.6], [24, 8.8]]
target = 2.0
code = 0

[[case]]
name = "clamp_high"
readings = [[8, 5.6], [24, 8.8]]
target = 12.0
code = 31

[[case]]
name = "falling_clamp_low"
readings = [[8, 8.4], [24, 5.2]]
target = 12.0
code = 0

[[case]]
name = "falling_clamp_high"
readings = [[8, 8.4], [24, 5.2]]
target = 2.0
code = 31

# readings that must fail
[[case]]
name = "equal"
readings = [[8, 7.0], [24, 7.0]]
target = 7.0
error = "equal"

[[case]]
name = "nearly_equal"
readings = [[8, 7.0], [24, 7.03]]
target = 7.0
error = "equal"

[[case]]
name = "missing_low"
readings = [[8, "missing"], [24, 8.8]]
target = 7.0
error = "missing"

[[case]]
name = "missing_high"
readings = [[8, 5.6], [24, "missing"]]
target = 7.0
error = "missing"

[[case]]
name = "nan_low"
readings = [[8, nan], [24, 8.8]]
target = 7.0
error = "not finite"

[[case]]
name = "nan_high"
readings = [[8, 5.6], [24, nan]]
target = 7.0
error = "not finite"

[[case]]
name = "infinite"
readings = [[8, 5.6], [24, inf]]
target = 7.0
error = "not finite"

[[case]]
name = "garbled"
readings = [[8, "5.6 mA"], [24, 8.8]]
target = 7.0
error = "not a number"

[[case]]
name = "negative"
readings = [[8, -5.6], [24, -8.8]]
target = 7.0
error = "not a positive"

[[case]]
name = "same_code"
readings = [[16, 5.6], [16, 8.8]]
target = 7.0
error = "no slope"

[[case]]
name = "code_out_of_range"
readings = [[8, 5.6], [32, 8.8]]
target = 7.0
error = "not a trim code"
