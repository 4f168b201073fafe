* gate capacitance of sg13_lv_nmos and sg13_lv_pmos by an AC run at {corner}
{models}
.temp {temp}

.param vdd={vdd}
.param lg=0.13u

* gate at the supply, drain, source and bulk at ground, as at the end of the C-V ramp;
* the gate capacitance is the imaginary gate current over 2 pi f
vgn gn 0 dc {vdd} ac 1
xmn 0 gn 0 0 sg13_lv_nmos w=1u l={lg}
vgp gp 0 dc {-vdd} ac 1
xmp 0 gp 0 0 sg13_lv_pmos w=1u l={lg}
.end
