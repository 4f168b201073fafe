diode pair that ngspice cannot follow
vin in 0 pulse(0 1 100p 1f 1f 5n 10n)
d1 in out dmod
d2 out 0 dmod
c1 out 0 1e-30
.model dmod d is=1e-30 n=0.01
.end
