* device playback: fitted {device} model against PSP at {corner}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}

* tight tolerances, because the default reltol alone allows 0.1% in the compared currents
.option reltol=1e-6 abstol=1e-15

* bias in magnitudes
vg g 0 0
vd d 0 0

* fitted model between drain and source, nMOS convention
vmodel d dm 0
bmodel dm 0 i={expression}

* PSP reference, bias mirrored by polarity -1 for pMOS
egate gp 0 g 0 {polarity}
edrain dx 0 d 0 {polarity}
vpsp dx dp 0
xpsp dp gp 0 0 {device} w={w} l={l}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vd 0 {vds_stop} {vds_step} vg 0 {vgs_stop} {vgs_step}
let model = i(vmodel)
let psp = {polarity} * i(vpsp)
wrdata {output} v(g) v(d) model psp
quit
.endc
.end
