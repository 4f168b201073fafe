rc deck whose control block ends ngspice {tag}
.param rval=1k
vin in 0 pulse(0 1 100p 1p 1p 5n 10n)
r1 in out {rval}
c1 out 0 10f
.control
quit
.endc
.end
