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

* Step guides, two for each measured edge. A pulse of no amplitude puts a breakpoint at each
* of its corners, so a train of them bounds the step over a stretch while the rest of the run
* takes long steps.
vguide1 guide1 0 pulse(0 0 1 1p 1p 1p 1 1)
rguide1 guide1 0 1k
vguide2 guide2 0 pulse(0 0 1 1p 1p 1p 1 1)
rguide2 guide2 0 1k
vguide3 guide3 0 pulse(0 0 1 1p 1p 1p 1 1)
rguide3 guide3 0 1k
vguide4 guide4 0 pulse(0 0 1 1p 1p 1p 1 1)
rguide4 guide4 0 1k
.end
