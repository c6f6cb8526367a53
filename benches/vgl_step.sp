vgl_step bench: VGL of krail_vgl after 100 fC is pushed into it in 10 ns, as the gates of an array bit do
vin vin 0 {vdd}
vss vss 0 0
ibias vin ibias 1u
vref vref 0 0.8
xvgl vin vss vref ibias vgl krail_vgl
ikick vin vgl pwl(0 0 0.1u 0 0.1001u 10u 0.11u 10u 0.1101u 0)

.control
set num_threads=1
tran 0.1n 1.1u
meas tran level find v(vgl) at=0.09u
meas tran peak max v(vgl) from=0.1u to=1.1u
let kick = peak - level
* the kick ends at 0.11 us, and VGL turns back within a few ns of it
meas tran low min v(vgl) from=0.13u to=1.1u
let under = level - low
let overshoot = 0
if under > 0
  let overshoot = 100 * under / kick
end
let away = abs(v(vgl) - level) - 0.5m
let outside = vecmax(away)
let recovery = 0
if outside > 0
  meas tran settled when away=0 fall=last
  let recovery = settled - 0.1u
end
echo "vgl_kick = $&kick"
echo "overshoot_pct = $&overshoot"
echo "vgl_recovery = $&recovery"
.endc
.end
