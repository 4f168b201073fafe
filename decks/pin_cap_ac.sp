{title}
* one input biased with a small AC signal, the output free into no load
.lib cornerMOSlv.lib mos_{process}
.include sg13g2_stdcell.spice
.temp {temp}
{options}

.param vdd={vdd}
.param vbias=0
.param vac=1m
.param freq=10meg

vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vin in vss dc {vbias} ac {vac}

xcell {ports} {cell}

.ac lin 1 {freq} {freq}
.end
