* device gate charge of sg13_lv_nmos and sg13_lv_pmos at {corner}
{models}
.temp {temp}
{options}

.param vdd={vdd}
.param tramp={tramp}
.param wn=1u
.param wp=1u
.param lg=0.13u

vwn wnprobe 0 {wn*1e6}
vwp wpprobe 0 {wp*1e6}

* A slow gate ramp with drain, source and bulk at ground; the gate charge is the integral of
* the gate source's current. The ramp is long against the channel's transit time, so the
* charge is the quasi-static one.
vgn gn 0 pwl(0 0 {tramp} {vdd})
xmn 0 gn 0 0 sg13_lv_nmos w={wn} l={lg}
vgp gp 0 pwl(0 0 {tramp} {-vdd})
xmp 0 gp 0 0 sg13_lv_pmos w={wp} l={lg}
.end
