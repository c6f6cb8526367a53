vtc_noise bench: krail_vtc_comparator at its trip point, biased by the devices of krail_vtc, noise referred to RAMP
vin vin 0 {vdd}
vss vss 0 0
vck ck 0 0
vlevel level 0 0.8
ibias vin ibias 1u

* bias devices of krail_vtc, awake
xref ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
xmir0 awake ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
xmir1 awake ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
xmir2 awake ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
xwake pb vin awake vss sg13_lv_nmos w=1u l=0.13u ng=1
xkeep pb ibias vss vss sg13_lv_nmos w=0.3u l=4u ng=1
xdio0 pb pb vin vin sg13_lv_pmos w=6u l=3u ng=1
xdio1 pb pb vin vin sg13_lv_pmos w=6u l=3u ng=1
xdio2 pb pb vin vin sg13_lv_pmos w=6u l=3u ng=1
xdio3 pb pb vin vin sg13_lv_pmos w=6u l=3u ng=1
xdio4 pb pb vin vin sg13_lv_pmos w=6u l=3u ng=1
xnbs nb pb vin vin sg13_lv_pmos w=6u l=3u ng=1
xnb nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xpf pf pf vin vin sg13_lv_pmos w=2u l=1u ng=1
xpfs0 pf nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xpfs1 pf nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xpc pc pc vin vin sg13_lv_pmos w=0.5u l=2u ng=1
xpcs pc nb vss vss sg13_lv_nmos w=2u l=2u ng=1

* the trip point: a loop closed at dc holds the second stage at half of VIN, and the
* 1 GH choke and 1 F coupling open it above 1 mHz, so that vramp drives RAMP alone
ehold hold 0 vol = '0.8 + v(xdut.second) - {vdd} / 2'
lhold hold ramp 1g
cdrive drive ramp 1
vramp drive 0 dc 0 ac 1

xdut ramp level ck phi pf nb pc vin vss krail_vtc_comparator

* the figure is the noise at the second stage over its gain from RAMP; the integral runs
* from 1 kHz, since slower noise stays put through a long bench (well under 1 ms) and acts as
* offset (each decade lower adds about 7 % of the power at tt), to 10 GHz, where the output
* has long fallen away (its integral is complete to 0.1 % by 300 MHz)
.control
set num_threads=1
op
let offset = v(ramp) - v(level)
echo "offset = $&offset"

ac dec 10 1k 10g
meas ac gain find vm(xdut.second) at=1k
let level_db = vdb(xdut.second)[0] - 3
meas ac bw when vdb(xdut.second)=level_db
set gain = $&gain

noise v(xdut.second) vramp dec 20 1k 10g
let vn_in = onoise_total / $gain
let sigma_period = sqrt(2) * vn_in
echo "vn_in = $&vn_in"
echo "sigma_period = $&sigma_period"
.endc
.end
