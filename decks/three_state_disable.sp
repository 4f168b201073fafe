* three-state disable {cell} {arc} ({state}) at {corner}
{models}
.include {cell_spice}
.temp {temp}
{options}

* The related pin's waveform is set per point by alter. vhold holds Z at the rail opposite
* to the data through the whole run, and its current is the driver's current into Z.
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vin in 0 pwl(0 0 1 0)
xcell {ports} {cell}
vhold out 0 dc {rail}
.end
