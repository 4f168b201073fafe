* arc {cell} {arc} ({state}) at {corner}
{models}
.include {cell_spice}
.temp {temp}
{options}

.param vdd={vdd}
.param slew=100p
.param wait=1n

* The related pin rises after 100 ps, holds for the wait and falls. Each ramp runs rail to
* rail in slew/0.6, so that 20 to 80% takes the slew. The driver sets slew and wait with
* alterparam and the load with alter after the reset.
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vin in 0 pulse(0 {vdd} 100p {slew/0.6} {slew/0.6} {wait} 1)

xcell {ports} {cell}
cload out 0 1f
.end
