sg13g2_inv_1 at tt {tag}
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
.param slew=100p
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vin a vss pwl(0 0 200p 0 {200p+slew/0.6} {vdd} 1.2n {vdd} {1.2n+slew/0.6} 0)
x1 y a vdd vss sg13g2_inv_1
cload y vss 10f
.end
