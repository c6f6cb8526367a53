vgl_msb bench: the MSB switched on from krail_vgl beside a copy of the array fed from VGL held before the edge
vin vin 0 {vdd}
vss vss 0 0
ibias vin ibias 1u
vref vref 0 0.8
xvgl vin vss vref ibias vgl krail_vgl

* the code goes from 255 to 256 at 50 ns; the copy's VGL is held from 40 ns
vlow low 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vhigh high 0 pwl(0 0 50n 0 50.1n {vdd})
voff off 0 0
vouta outa 0 0.8
voutb outb 0 0.8
vsample sample 0 pwl(0 1 40n 1 41n 0)
shold vgl held sample 0 hold
.model hold sw vt=0.5 vh=0 ron=1k roff=1e15
chold held 0 1p
ehold heldb 0 held 0 1
xa vin outa vss vgl high low low low low low low low low off krail_passarray
xb vin outb vss heldb high low low low low low low low low off krail_passarray

.control
set num_threads=1
tran 0.1n 0.45u

* the msb: vgl's kick and the charge that the array loses by it
meas tran before find v(vgl) at=45n
meas tran peak max v(vgl) from=50n to=0.45u
let kick = peak - before
echo "vgl_kick = $&kick"
let away = abs(v(vgl) - before) - 0.5m
let outside = vecmax(away)
if outside > 0
  meas tran settled when away=0 fall=last
  let recovery = settled - 50n
else
  let recovery = 0
end
echo "vgl_recovery = $&recovery"
let lost = i(voutb) - i(vouta)
let charge = integ(lost)
meas tran worst max charge from=50n to=0.45u
let msb_dip = worst / 1n
echo "msb_dip = $&msb_dip"

* the carry itself, on the held copy: charge short of the final current
meas tran i256 avg i(voutb) from=0.4u to=0.45u
let short = i256 - i(voutb)
let deficit = integ(short)
meas tran carry max deficit from=50n to=0.45u
meas tran carry_base find deficit at=50n
let carry_dip = (carry - carry_base) / 1n
echo "carry_dip = $&carry_dip"
.endc
.end
