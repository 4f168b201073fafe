device with a model that does not exist
vin in 0 1
m1 out in 0 0 nosuchmodel w=1u l=1u
r1 in out 1k
.end
