arc probe with an inverting output that swings 40 % of the supply
.param vdd={vdd}
.param slew=100p
.param wait=1n

vin in 0 pulse(0 {vdd} 100p {slew/0.6} {slew/0.6} {wait} 1)
bout out 0 v={vdd}-0.4*v(in)
cload out 0 1f
.end
