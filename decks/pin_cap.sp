* pin capacitance {cell} {pin} ({state}) at {corner}
{models}
.include {cell_spice}
.temp {temp}
{options}

.param vdd={vdd}
.param slew=100p
.param tsettle=2n

* One input ramped up then down, rail to rail in slew/0.6 so that 20 to 80% takes the slew,
* with the output free to switch into no load
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vin in vss pwl(0 0 {tsettle} 0 {tsettle+slew/0.6} {vdd} {2*tsettle+slew/0.6} {vdd} {2*tsettle+2*slew/0.6} 0)

xcell {ports} {cell}
.end
