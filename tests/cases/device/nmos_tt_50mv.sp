* unit-test fixture: sg13_lv_nmos I-V grid and gate charge at tt, 50 mV steps
.lib cornerMOSlv.lib mos_tt
.temp 25
.option gmin=1e-15 reltol=1e-6 abstol=1e-15

vg g 0 0
vd d 0 0
x1 d g 0 0 sg13_lv_nmos w=1u l=0.13u

* gate ramp for charge, fast enough that gate leakage stays below 0.1% of the charging current
vramp r 0 pwl(0 0 10n 1.2)
vqd rd 0 0
x2 rd r 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set num_threads=1
set file = nmos_tt_50mv.txt
echo "sg13_lv_nmos W=1u L=0.13u mos_tt 1.2 V 25 C, written by ngspice -b nmos_tt_50mv.sp in this folder with the kit's .spiceinit beside it" > $file
let axis = vector(25) * 0.05
echo vgs $&axis >> $file
echo vds $&axis >> $file

* one Vds sweep per Vgs row
let row = 0
while row < 25
  let vgs = row * 0.05
  alter vg dc = $&vgs
  dc vd 0 1.2001 0.05
  let id = -i(vd)
  echo id $&id >> $file
  let row = row + 1
end

* Constant-current threshold (100 nA W/L) from a 1 mV gate sweep at each held-out Vds,
* the odd points of the 50 mV axis
foreach vds 0.05 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15
  alter vd dc = $vds
  dc vg 0 1.2001 0.001
  meas dc vth when i(vd)=-7.692307692e-07 cross=1
  echo vth $vds $&vth >> $file
end

* gate charge on the same Vgs points
tran 416.666666667p 10n 0 10p
let qg = integ(-i(vramp))
linearize qg
echo qg $&qg >> $file
quit
.endc
.end
