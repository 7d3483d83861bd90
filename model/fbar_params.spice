* FBAR bench model parameters

* resonator at the reference area
.param fbar_fs = 1.9e9
.param fbar_rx_ref = 1
.param fbar_c0_ref = 1e-12
.param fbar_q = 2000

* membrane area, relative to the reference
.param fbar_area = 0.25

* bond wire and pad
.param fbar_lbond = 0.4e-9
.param fbar_cpad = 150e-15

* initial charge on Cx, in volts; benches that start near steady state set it
.param fbar_kick = 0

* area scaling
.param fbar_rx = {fbar_rx_ref / fbar_area}
.param fbar_c0 = {fbar_c0_ref * fbar_area}
.param fbar_lx = {fbar_q * fbar_rx / (2 * 3.141592653589793 * fbar_fs)}
.param fbar_cx = {1 / ((2 * 3.141592653589793 * fbar_fs)**2 * fbar_lx)}
