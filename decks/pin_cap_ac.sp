* small-signal pin capacitance {cell} {pin} ({state}) at {corner}
{models}
.include {cell_spice}
.temp {temp}
{options}

.param vbias=0
.param vac=1m

* One input biased with a small AC signal, the output free into no load
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vin in vss dc {vbias} ac {vac}

xcell {ports} {cell}
.end
