vtc gain bench: time from PHI_REF to PHI_OUT against VOUT at the mid trim code, and the edge order with VOUT collapsed
vin vin 0 {vdd}
ibias vin ibias 1u
vref vref 0 0.8
vsl sleep 0 0
vck ck 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)

* periods 0 to 2 settle the bias; 3 to 11 step VOUT from 0.7 to 0.9 V; 12 to 17 hold it at 0 to 0.5 V
vvout vout 0 pwl(0n 0.8 100n 0.8 100.1n 0.8 200n 0.8 200.1n 0.8 300n 0.8
+ 300.1n 0.7 400n 0.7 400.1n 0.725 500n 0.725 500.1n 0.75 600n 0.75
+ 600.1n 0.775 700n 0.775 700.1n 0.8 800n 0.8 800.1n 0.825 900n 0.825
+ 900.1n 0.85 1000n 0.85 1000.1n 0.875 1100n 0.875 1100.1n 0.9 1200n 0.9
+ 1200.1n 0 1300n 0 1300.1n 0.1 1400n 0.1 1400.1n 0.2 1500n 0.2
+ 1500.1n 0.3 1600n 0.3 1600.1n 0.4 1700n 0.4 1700.1n 0.5 1800n 0.5)
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut vin 0 vref vout ibias ck sleep t4 t3 t2 t1 t0 phi_ref phi_out krail_vtc

.control
set num_threads=1
tran 0.2n 1800n
let vdd = v(vin)[0]
let vref = v(vref)[0]
let window = 49.8n

* an edge's time after release from the high time of PHI up to the rising CK, so a missing edge reads as the window
let lag = vector(18)
let fire_ref = vector(18)
let level = vector(18)
let k = 3
while k lt 18
  let t0 = k * 100n + 50n
  let t1 = t0 + window
  meas tran high_ref avg v(phi_ref) from=$&t0 to=$&t1
  meas tran high_out avg v(phi_out) from=$&t0 to=$&t1
  meas tran vlevel avg v(vout) from=$&t0 to=$&t1
  let fire_ref[k] = (1 - high_ref / vdd) * window
  let lag[k] = (high_ref - high_out) / vdd * window
  let level[k] = vlevel
  let k = k + 1
end

* supply current of the cell with IBIAS, over the periods with VOUT from 0.7 to 0.9 V
meas tran supply_in avg i(vin) from=300n to=1200n
let supply = -supply_in

* ramp of C1: its own C/I at VREF, from its crossings 25 mV either side, in the period with VOUT at VREF
let below = vref - 25m
let above = vref + 25m
meas tran ramp_below when v(xdut.ra)=$&below rise=1 from=750n to=800n
meas tran ramp_above when v(xdut.ra)=$&above rise=1 from=750n to=800n
let ramp_gain = (ramp_above - ramp_below) / 50m
let crossing = fire_ref[7]

* end-to-end time gain: least-squares slope over the nine steps, and each step on its own
let n = 9
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let ratio_min = 1e3
let ratio_max = -1e3
let k = 3
while k lt 12
  let sx = sx + level[k]
  let sy = sy + lag[k]
  let sxx = sxx + level[k] * level[k]
  let sxy = sxy + level[k] * lag[k]
  if k gt 3
    let step = (lag[k] - lag[k - 1]) / (level[k] - level[k - 1]) / ramp_gain
    if step lt ratio_min
      let ratio_min = step
    end
    if step gt ratio_max
      let ratio_max = step
    end
  end
  let k = k + 1
end
let time_gain = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let gain_ratio = time_gain / ramp_gain

* balance point at the mid code, between the two steps around zero lag
let balance = 0
let k = 3
while k lt 11
  if lag[k] le 0
    if lag[k + 1] gt 0
      let balance = level[k] - lag[k] * (level[k + 1] - level[k]) / (lag[k + 1] - lag[k])
    end
  end
  let k = k + 1
end
let eq1_error = balance - vref

* collapsed output: 1 when PHI_OUT leads PHI_REF at every level from 0 to 0.5 V
let out_first = 1
let k = 12
while k lt 18
  if lag[k] ge 0
    let out_first = 0
  end
  let k = k + 1
end

echo "time_gain = $&time_gain"
echo "ramp_gain = $&ramp_gain"
echo "gain_ratio = $&gain_ratio"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "crossing = $&crossing"
echo "balance = $&balance"
echo "eq1_error = $&eq1_error"
echo "collapse_out_first = $&out_first"
echo "supply = $&supply"
let k = 3
while k lt 18
  let value = lag[k]
  echo "lag_$&k = $&value"
  let value = level[k]
  echo "level_$&k = $&value"
  let k = k + 1
end
.endc
.end
