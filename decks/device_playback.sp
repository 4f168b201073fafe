* device playback of the fitted {device} model against PSP at {corner}
{models}
.temp {temp}
{options}

* Tolerances well below the 0.1% at which the played-back model must agree with the C++ one;
* ngspice's default reltol alone allows 0.1% in each node of the source chain.
.option reltol=1e-6 abstol=1e-15 vntol=1e-12

.param vdd={vdd}
.param step={step}

* bias magnitudes on the 25 mV grid, swept by index as in the I-V deck
vgi gi 0 0
vdi di 0 0
eg g 0 vol='min(v(gi)*step, vdd)'
ed d 0 vol='min(v(di)*step, vdd)'

* fitted model from dm to ground, its current read through vmodel
vmodel d dm 0
{sources}

* PSP with the bias mirrored by the polarity (-1 for the pMOS)
egate gp 0 g 0 {polarity}
edrain dx 0 d 0 {polarity}
vpsp dx dp 0
xpsp dp gp 0 0 {device} w={w} l={l}
.end
