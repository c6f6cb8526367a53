carry bench: krail_passarray stepped from code 255 to 256 and back, VGL from krail_vgl, VOUT held at 0.8 V
vin vin 0 {vdd}
vss vss 0 0
vout vout 0 0.8
ibias vin ibias 1u
vref vref 0 0.8
xvgl vin vss vref ibias vgl krail_vgl

* up at 0.2 us, down at 1.0 us
vlow low 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 1.0u 0 1.0002u {vdd})
vhigh high 0 pwl(0 0 0.2u 0 0.2002u {vdd} 1.0u {vdd} 1.0002u 0)
voff off 0 0
xdut vin vout vss vgl high low low low low low low low low off krail_passarray

.control
set num_threads=1
tran 0.02n 1.8u 0 0.1n
let current = i(vout)
meas tran i255 avg current from=0.1u to=0.2u
meas tran i256 avg current from=0.9u to=1.0u
meas tran i255_after avg current from=1.7u to=1.8u
echo "i_255 = $&i255"
echo "i_256 = $&i256"

* up carry: charge short of the final current and above it, over 1 nF
let short_up = i256 - current
let deficit_up = integ(short_up)
meas tran up_base find deficit_up at=0.2u
meas tran up_most max deficit_up from=0.2u to=1.0u
meas tran up_least min deficit_up from=0.2u to=1.0u
let carry_up_dip = (up_most - up_base) / 1n
let carry_up_bump = (up_base - up_least) / 1n
echo "carry_up_dip = $&carry_up_dip"
echo "carry_up_bump = $&carry_up_bump"

* down carry: the same against the current of code 255 after it
let short_down = i255_after - current
let deficit_down = integ(short_down)
meas tran down_base find deficit_down at=1.0u
meas tran down_most max deficit_down from=1.0u to=1.8u
meas tran down_least min deficit_down from=1.0u to=1.8u
let carry_down_dip = (down_most - down_base) / 1n
let carry_down_bump = (down_base - down_least) / 1n
echo "carry_down_dip = $&carry_down_dip"
echo "carry_down_bump = $&carry_down_bump"
.endc
.end
