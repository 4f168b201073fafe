* device I-V of sg13_lv_nmos and sg13_lv_pmos at {corner}
{models}
.temp {temp}
{options}

.param vdd={vdd}
.param gstep=25m
.param dstep=25m
.param wn=1u
.param wp=1u
.param lg=0.13u

* The sweeps run over indices so that the last step stops at the supply (1.08 V and 1.32 V
* are no multiples of 25 mV), and the gate and drain steps are set per point, so the 25 mV
* grid and the 1 mV threshold sweep share one loaded deck. The width probes read the point's
* sizes back after reset.
vgi gi 0 0
vdi di 0 0
vwn wnprobe 0 {wn*1e6}
vwp wpprobe 0 {wp*1e6}

* nMOS, source and bulk at ground
egn gn 0 vol='min(v(gi)*gstep, vdd)'
edn dnx 0 vol='min(v(di)*dstep, vdd)'
vidn dnx dn 0
xmn dn gn 0 0 sg13_lv_nmos w={wn} l={lg}

* pMOS mirrored below ground, source and bulk at ground
egp gp 0 vol='-min(v(gi)*gstep, vdd)'
edp dpx 0 vol='-min(v(di)*dstep, vdd)'
vidp dpx dp 0
xmp dp gp 0 0 sg13_lv_pmos w={wp} l={lg}
.end
