{title}
* one input ramped up then down, the output free to switch into no load
.lib cornerMOSlv.lib mos_{process}
.include sg13g2_stdcell.spice
.temp {temp}
{options}

.param vdd={vdd}
.param slew=100p
* rail to rail in slew/0.6, so that 20 to 80% takes the slew
.param tramp={slew/0.6}
.param tsettle=2n
.param tstep={tramp/20}

vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vin in vss pwl(0 0 {tsettle} 0 {tsettle+tramp} {vdd} {2*tsettle+tramp} {vdd} {2*tsettle+2*tramp} 0)

xcell {ports} {cell}

.tran {tstep} {4*tsettle+2*tramp} 0 {tstep}
.end
