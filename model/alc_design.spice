* Amplitude control design values

* regulated xin amplitude, zero to peak, and the core's floor as a fraction
* of its full current, as model/codesign.tcl chooses them
.param alc_a_reg = 0.47
.param alc_floor = 0.22
