* arc {cell} {arc} ({state}) at {corner}
.lib {models}/cornerMOSlv.lib mos_{process}
.include {cell_spice}
.temp {temp}
{options}

vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0

* related pin up, then down; the driver sets delay, ramps and width for each point
vin in 0 pulse(0 {vdd} 100p 100p 100p 1n 10n)

xcell {ports} {cell}
cload out 0 1f
.end
