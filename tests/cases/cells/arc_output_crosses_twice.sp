arc probe with a glitch through half the supply while the input rises
.param vdd={vdd}
.param slew=100p
.param wait=1n

* The output dips to a quarter of the supply and recovers during the rising input ramp,
* then falls cleanly before the input falls and rises once the input is low
vin in 0 pulse(0 {vdd} 100p {slew/0.6} {slew/0.6} {wait} 1)
vout out 0 pwl(0 {vdd} {100p+0.2*slew/0.6} {vdd} {100p+0.5*slew/0.6} {0.25*vdd} {100p+0.8*slew/0.6} {vdd}
+ {200p+slew/0.6} {vdd} {300p+slew/0.6} 0 {200p+2*slew/0.6+wait} 0 {300p+2*slew/0.6+wait} {vdd})
cload out 0 1f
.end
