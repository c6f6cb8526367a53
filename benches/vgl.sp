vgl bench: krail_passarray with every bit on and VGL from krail_vgl, VOUT at the lower output limit
vin vin 0 {vdd}
vss vss 0 0
vref vref 0 0.8
ibias vin ibias 1u
vout vout 0 0.775
von on 0 {vdd}
voff off 0 0
xdut vin vout vss vgl on on on on on on on on on off krail_passarray
xvgl vin vss vref ibias vgl krail_vgl

.control
set num_threads=1
op
let i_array = i(vout)
let supply = -i(vin) - i_array
echo "i_array = $&i_array"
echo "vgl = $&v(vgl)"
echo "drain = $&v(xvgl.x)"
echo "supply = $&supply"
.endc
.end
