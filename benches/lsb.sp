lsb bench: krail_passarray currents for code 0, each bit alone, each run of low bits and the dither unit alone, VGL at VSS
vin vin 0 {vdd}
vout vout 0 0.8
vgl vgl 0 0
vss vss 0 0

* step 0 is code 0, step 1 + n turns on bit n alone, step 10 + n turns on bits 0 to n, step 19 turns on the dither unit alone
vstep step 0 0
bd0 d0 0 v = {vdd} * (u(0.5 - abs(v(step) - 1)) + u(v(step) - 9.5) - u(v(step) - 18.5))
bd1 d1 0 v = {vdd} * (u(0.5 - abs(v(step) - 2)) + u(v(step) - 10.5) - u(v(step) - 18.5))
bd2 d2 0 v = {vdd} * (u(0.5 - abs(v(step) - 3)) + u(v(step) - 11.5) - u(v(step) - 18.5))
bd3 d3 0 v = {vdd} * (u(0.5 - abs(v(step) - 4)) + u(v(step) - 12.5) - u(v(step) - 18.5))
bd4 d4 0 v = {vdd} * (u(0.5 - abs(v(step) - 5)) + u(v(step) - 13.5) - u(v(step) - 18.5))
bd5 d5 0 v = {vdd} * (u(0.5 - abs(v(step) - 6)) + u(v(step) - 14.5) - u(v(step) - 18.5))
bd6 d6 0 v = {vdd} * (u(0.5 - abs(v(step) - 7)) + u(v(step) - 15.5) - u(v(step) - 18.5))
bd7 d7 0 v = {vdd} * (u(0.5 - abs(v(step) - 8)) + u(v(step) - 16.5) - u(v(step) - 18.5))
bd8 d8 0 v = {vdd} * (u(0.5 - abs(v(step) - 9)) + u(v(step) - 17.5) - u(v(step) - 18.5))
bdither d_dither 0 v = {vdd} * u(v(step) - 18.5)
xdut vin vout vss vgl d8 d7 d6 d5 d4 d3 d2 d1 d0 d_dither krail_passarray

.control
set num_threads=1
dc vstep 0 19 1
let current = i(vout)
let code0 = current[0]
let lsb = current[1] - code0
let full = current[18]
echo "i_code0 = $&code0"
echo "i_lsb = $&lsb"
echo "i_full = $&full"

* the dither unit against bit 0, both from code 0
let dither = current[19] - code0
let ratio_dither = dither / lsb
echo "i_dither = $&dither"
echo "ratio_dither = $&ratio_dither"

* each bit against the lsb, and the carry into each bit: code 2^n - 1 to 2^n
let worst_low = 0
let worst_high = 0
let n = 1
while n lt 9
  let ratio = (current[n + 1] - code0) / lsb
  let dnl = (current[n + 1] - current[n + 9]) / lsb - 1
  echo "ratio_b$&n = $&ratio"
  echo "dnl_b$&n = $&dnl"
  if dnl lt worst_low
    let worst_low = dnl
  end
  if dnl gt worst_high
    let worst_high = dnl
  end
  let n = n + 1
end
let monotonic = worst_low gt -1
echo "dnl_min = $&worst_low"
echo "dnl_max = $&worst_high"
echo "monotonic = $&monotonic"
.endc
.end
