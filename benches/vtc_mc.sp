vtc mismatch bench: balance point of VOUT against VREF at the mid trim code
vin vin 0 {vdd}
ibias vin ibias 1u
vref vref 0 0.8
vsl sleep 0 0
vck ck 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)

* three periods settle the bias, then VOUT sits 10 mV below and 10 mV above VREF
vvout vout 0 pwl(0n 0.8 300n 0.8 300.1n 0.79 400n 0.79 400.1n 0.81 500n 0.81)
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut vin 0 vref vout ibias ck sleep t4 t3 t2 t1 t0 phi_ref phi_out krail_vtc

.control
set num_threads=1
tran 0.2n 500n
let vdd = v(vin)[0]
let window = 49.8n
meas tran ref_low avg v(phi_ref) from=350n to=399.8n
meas tran out_low avg v(phi_out) from=350n to=399.8n
meas tran ref_high avg v(phi_ref) from=450n to=499.8n
meas tran out_high avg v(phi_out) from=450n to=499.8n
let lag_low = (ref_low - out_low) / vdd * window
let lag_high = (ref_high - out_high) / vdd * window

* the lag is linear over 20 mV, so the zero is read off the line through both points
let balance = 0.79 - lag_low * 0.02 / (lag_high - lag_low)
echo "balance = $&balance"
echo "lag_low = $&lag_low"
echo "lag_high = $&lag_high"
.endc
.end
