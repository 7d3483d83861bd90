* Core, bias, resonator and the blocks on xin, as in the loopgain bench

xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
xcore g xin xout ib_core en vdd 0 pierce_core
xres xin xout 0 fbar
xbuf xin lo vdd 0 ib_buf lo_buffer
xsquarer lo vdd sq vdd 0 en lo_squarer
xmixer lo 0 mixer_load
xdet xin arm ib_det pk ref vdd 0 en peak_detector
xcmp pk ref ib_cmp en ok vdd 0 arm comparator
