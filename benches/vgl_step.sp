vgl_step bench: VGL of krail_vgl after a 5 mV step of VREF
vin vin 0 {vdd}
vss vss 0 0
ibias vin ibias 1u
vref vref 0 pwl(0 0.8 0.1u 0.8 0.101u 0.805)
xvgl vin vss vref ibias vgl krail_vgl

.control
set num_threads=1
tran 0.1n 1.1u

* vgl after the vref step
meas tran level find v(vgl) at=0.09u
meas tran final find v(vgl) at=1.05u
let move = final - level
let sense = 1
if move < 0
  let sense = -1
end
let beyond = (v(vgl) - final) * sense
meas tran over max beyond from=0.1u to=1.05u
let size = abs(move)
if size > 0.5m
  let overshoot = 100 * over / size
else
  let overshoot = 0
end
if overshoot < 0
  let overshoot = 0
end
echo "vgl_move = $&move"
echo "overshoot_pct = $&overshoot"

.endc
.end
