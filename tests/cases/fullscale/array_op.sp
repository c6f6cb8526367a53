full-scale current of krail_passarray with every bit on and the dither unit off
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
.include {netlist}
vin vin 0 {vin}
vout vout 0 {vout}
vgl vgl 0 0
vss vss 0 0
vd d 0 {vin}
vdither d_dither 0 0
xdut vin vout vss vgl d d d d d d d d d d_dither krail_passarray
.control
set num_threads=1
op
print i(vout)
.endc
.end
