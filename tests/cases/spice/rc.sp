rc delay {tag}
.param rval=1k
vin in 0 pulse(0 1 100p 1p 1p 5n 10n)
r1 in out {rval}
c1 out 0 10f
vbias bias 0 0.5
rbias bias 0 1meg
.end
