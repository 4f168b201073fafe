* flip-flop {cell} {arc} at {corner}
{models}
.include {cell_spice}
.temp {temp}
{options}

* Every input has a source whose waveform is set per point by alter, with the related pin on
* in. The measured output carries the load and the other output 1 fF.
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
{sources}
xcell {ports} {cell}
cload out 0 1f
cother other 0 1f
.end
