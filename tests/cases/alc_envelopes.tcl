# Envelopes for the amplitude control tests, zero to peak in volts against t

namespace eval envelopes {
    variable shapes [dict create]
}

# growth to 0.55 V by 400 ns, then a decay to 0.47 V with 100 ns
dict set envelopes::shapes overshoot {expr {$t < 400e-9 ? 0.01 + 0.54 * max($t - 100e-9, 0) / 300e-9 : 0.47 + 0.08 * exp(-($t - 400e-9) / 100e-9)}}

# the same, then a rise of 1% of 0.47 V in every 100 ns from 800 ns on
dict set envelopes::shapes drifting {expr {$t < 400e-9 ? 0.01 + 0.54 * max($t - 100e-9, 0) / 300e-9 : 0.47 + 0.08 * exp(-($t - 400e-9) / 100e-9) + ($t > 800e-9 ? 0.047 * ($t - 800e-9) / 1e-6 : 0)}}

# the same, with a fall of 0.1% of 0.47 V in every 100 ns from 800 ns on,
# under the drift limit
dict set envelopes::shapes creeping {expr {$t < 400e-9 ? 0.01 + 0.54 * max($t - 100e-9, 0) / 300e-9 : 0.47 + 0.08 * exp(-($t - 400e-9) / 100e-9) - ($t > 800e-9 ? 0.0047 * ($t - 800e-9) / 1e-6 : 0)}}

# at the floor: from 0.30 V down to 0.28 V with 100 ns
dict set envelopes::shapes floor_above {expr {0.28 + 0.02 * exp(-$t / 100e-9)}}

# the same from below, from 0.26 V
dict set envelopes::shapes floor_below {expr {0.28 - 0.02 * exp(-$t / 100e-9)}}

# still rising 1% of 0.28 V in every 100 ns at the end
dict set envelopes::shapes floor_drifting {expr {0.26 + 0.0028 * $t / 100e-9}}

# a resonator ringing down from 0.28 V with 150 ns
dict set envelopes::shapes floor_ringdown {expr {0.28 * exp(-$t / 150e-9)}}

# an oscillating envelope that never settles
dict set envelopes::shapes wandering {expr {0.3 + 0.1 * sin(2 * 3.141592653589793 * $t / 30e-9)}}

# settled at 0.47 V from 300 ns on
dict set envelopes::shapes flat {expr {$t < 300e-9 ? 0.47 * $t / 300e-9 : 0.47}}

# at 0.47 V from the start, as a copy started near A_reg
dict set envelopes::shapes started {expr {0.47}}

# settled at 0.46 V from 300 ns on
dict set envelopes::shapes flat_low {expr {$t < 300e-9 ? 0.46 * $t / 300e-9 : 0.46}}

# settled, then a dip of 3.37% at 1.05 us and a static rise of 1% with 50 ns
# after a supply step at 1.0 us
dict set envelopes::shapes step_dip {expr {$t < 300e-9 ? 0.47 * $t / 300e-9 : 0.47 + ($t > 1.0e-6 ? 0.0047 * (1 - exp(-($t - 1.0e-6) / 50e-9)) - 0.0188 * exp(-((($t - 1.05e-6) / 20e-9) ** 2)) : 0)}}

# settled, then a peak of 3.05% above at 1.05 us and a static fall of 1.5%
dict set envelopes::shapes step_peak {expr {$t < 300e-9 ? 0.47 * $t / 300e-9 : 0.47 + ($t > 1.0e-6 ? -0.00705 * (1 - exp(-($t - 1.0e-6) / 50e-9)) + 0.0188 * exp(-((($t - 1.05e-6) / 20e-9) ** 2)) : 0)}}

# still falling by 0.2% of 0.47 V in every 200 ns when the step comes
dict set envelopes::shapes step_unsettled {expr {$t < 300e-9 ? 0.47 * $t / 300e-9 : 0.47 - 0.00094 * ($t - 300e-9) / 200e-9}}

# regulated at 0.47 V, alc_en low from 800 ns to 1000 ns, a dip to 0.40 V at
# 1.1 us and a return with 50 ns
dict set envelopes::shapes reenable {expr {$t < 300e-9 ? 0.47 * $t / 300e-9 : ($t < 800e-9 ? 0.47 : ($t < 1e-6 ? 0.47 + 0.05 * ($t - 800e-9) / 200e-9 : ($t < 1.1e-6 ? 0.52 - 0.12 * ($t - 1e-6) / 100e-9 : 0.47 - 0.07 * exp(-($t - 1.1e-6) / 50e-9))))}}

# the same, still rising by 1% in every 100 ns when alc_en falls
dict set envelopes::shapes reenable_unsettled {expr {$t < 800e-9 ? 0.43 + 0.0047 * $t / 100e-9 : ($t < 1e-6 ? 0.47 + 0.05 * ($t - 800e-9) / 200e-9 : ($t < 1.1e-6 ? 0.52 - 0.12 * ($t - 1e-6) / 100e-9 : 0.47 - 0.07 * exp(-($t - 1.1e-6) / 50e-9)))}}

proc envelopes::shape {name} {
    variable shapes
    return [dict get $shapes $name]
}
