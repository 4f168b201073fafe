* three-state {cell} {arc} ({state}) at {corner}
{models}
.include {cell_spice}
.temp {temp}
{options}

* The related pin's waveform, the load and the switch's control are set per point by alter.
* The switch holds the output at the rail opposite to the data before an enable (1 Ohm) and
* pulls it there through 100 kOhm from the start of a disabling edge.
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
{sources}
xcell {ports} {cell}
cload out 0 1f

vrail rail 0 dc {rail}
vswitch switch 0 pwl(0 0 1 0)
rpull out pulled {rpull}
spull pulled rail switch 0 pull_switch
.model pull_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.end
