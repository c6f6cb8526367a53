vgl_lsb bench: the LSB of krail_passarray with VGL from krail_vgl, against VOUT from 0.7 to 0.9 V
vin vin 0 {vdd}
vss vss 0 0
vref vref 0 0.8
ibias vin ibias 1u
vout vout 0 0.8
voff off 0 0
vselect select 0 0
bd0 d0 0 v = {vdd} * v(select)
xdut vin vout vss vgl off off off off off off off off d0 off krail_passarray
xvgl vin vss vref ibias vgl krail_vgl

.control
set num_threads=1
dc vout 0.7 0.9 0.025
let code0 = i(vout)
alter vselect dc = 1
dc vout 0.7 0.9 0.025
let unit = i(vout) - dc1.code0
let i_lsb = unit[4]
echo "i_lsb = $&i_lsb"
let value = unit[0]
echo "i_unit_0700 = $&value"
let value = unit[1]
echo "i_unit_0725 = $&value"
let value = unit[2]
echo "i_unit_0750 = $&value"
let value = unit[3]
echo "i_unit_0775 = $&value"
let value = unit[4]
echo "i_unit_0800 = $&value"
let value = unit[5]
echo "i_unit_0825 = $&value"
let value = unit[6]
echo "i_unit_0850 = $&value"
let value = unit[7]
echo "i_unit_0875 = $&value"
let value = unit[8]
echo "i_unit_0900 = $&value"
let spread = vecmax(unit) / vecmin(unit)
echo "unit_spread = $&spread"
.endc
.end
