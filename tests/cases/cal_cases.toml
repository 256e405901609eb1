# Offsets are placed at the code that cancels them, moved by a fraction of the LSB:
# offset_mv = -shift_mv(code) + fraction * trim_mv[0], with the model's nominal Parameters
# unless a case names other trim weights. "between" moves the offset that share of the way
# to the shift of the next code, across the step from code to code + 1.
# stuck_edge is the first edge, counted from the edge at which CAL_SHORT rises, from which
# BS holds stuck_value. 0 holds it from reset on. A case with "after" runs on the copy of
# the logic that the named case used, once every first search has ended, and starts it
# again without a reset. A case with listed_miss is run and printed with its reason, and
# its failure is not counted.

seed = 1

# Trim weights in mV, bits 0 to 5. The drawn array is not binary: rising and falling put
# 10 % between the LSB and the MSB, 2 % a bit, and carry makes the step from 31 to 32
# 0.8 mV, the largest that the trim rows allow.
[weights]
rising = [0.45, 0.918, 1.872, 3.816, 7.776, 15.84]
falling = [0.45, 0.882, 1.728, 3.384, 6.624, 12.96]
carry = [0.45, 0.9, 1.8, 3.6, 7.2, 14.75]

[[case]]
name = "mid_code"
code = 32
fraction = 0.0
expect = "done"

[[case]]
name = "code_33_plus"
code = 33
fraction = 0.2
expect = "done"

[[case]]
name = "code_31_minus"
code = 31
fraction = -0.2
expect = "done"

[[case]]
name = "code_16_plus"
code = 16
fraction = 0.2
expect = "done"

[[case]]
name = "code_15_minus"
code = 15
fraction = -0.2
expect = "done"

[[case]]
name = "code_48_minus"
code = 48
fraction = -0.2
expect = "done"

[[case]]
name = "code_47_plus"
code = 47
fraction = 0.2
expect = "done"

[[case]]
name = "code_8_minus"
code = 8
fraction = -0.3
expect = "done"

[[case]]
name = "code_24_plus"
code = 24
fraction = 0.3
expect = "done"

[[case]]
name = "code_40_minus"
code = 40
fraction = -0.4
expect = "done"

[[case]]
name = "code_56_plus"
code = 56
fraction = 0.4
expect = "done"

[[case]]
name = "code_36_half"
code = 36
fraction = 0.5
expect = "done"

[[case]]
name = "code_3_plus"
code = 3
fraction = 0.1
expect = "done"

[[case]]
name = "code_61_minus"
code = 61
fraction = -0.1
expect = "done"

[[case]]
name = "bottom_code_plus"
code = 0
fraction = 0.1
expect = "done"

[[case]]
name = "top_code_minus"
code = 63
fraction = -0.1
expect = "done"

[[case]]
name = "rising_code_32_plus"
weights = "rising"
code = 32
fraction = 0.2
expect = "done"

[[case]]
name = "rising_carry_31_middle"
weights = "rising"
code = 31
between = 0.5
expect = "done"
listed_miss = "the rising set steps 1.008 mV from 31 to 32, beyond the 0.8 mV of the trim_step_max row, so half a step and the count error pass 0.5 mV"

[[case]]
name = "rising_carry_15_middle"
weights = "rising"
code = 15
between = 0.5
expect = "done"

[[case]]
name = "rising_code_3_plus"
weights = "rising"
code = 3
fraction = 0.1
expect = "done"

[[case]]
name = "rising_top_code_minus"
weights = "rising"
code = 63
fraction = -0.1
expect = "done"

[[case]]
name = "falling_carry_31_plus"
weights = "falling"
code = 31
fraction = 0.2
expect = "done"

[[case]]
name = "falling_carry_15_middle"
weights = "falling"
code = 15
between = 0.5
expect = "done"

[[case]]
name = "falling_code_47_minus"
weights = "falling"
code = 47
fraction = -0.3
expect = "done"

[[case]]
name = "falling_bottom_code_plus"
weights = "falling"
code = 0
fraction = 0.1
expect = "done"

[[case]]
name = "carry_31_middle"
weights = "carry"
code = 31
between = 0.5
expect = "done"

[[case]]
name = "carry_31_quarter"
weights = "carry"
code = 31
between = 0.25
expect = "done"

[[case]]
name = "stuck_low_from_reset"
code = 32
fraction = 0.0
stuck_edge = 0
stuck_value = 0
expect = "abort"

[[case]]
name = "stuck_high_from_reset"
code = 32
fraction = 0.0
stuck_edge = 0
stuck_value = 1
expect = "abort"

[[case]]
name = "stuck_high_from_fourth_window"
code = 44
fraction = -0.4
stuck_edge = 98817           # first counted edge of the fourth window
stuck_value = 1
expect = "abort"

[[case]]
name = "cal_stuck_bitstream"
code = 20
fraction = -0.3
stuck_edge = 213697          # half of the seventh window
stuck_value = 0
expect = "abort"

[[case]]
name = "restart_after_abort"
after = "stuck_low_from_reset"
code = 24
fraction = 0.5
expect = "done"

[[case]]
name = "restart_after_done"
after = "code_48_minus"
code = 40
fraction = 0.3
expect = "done"
