trnoise repeat: a resistor fed by white noise and by gaussian steps, under the fixed seed
vwhite white 0 dc 0 trnoise(1m 1n 0 0)
xwhite white 0 krail_noise_load
vstep step 0 dc 0 trrandom(2 100n 0 1m 0)
xstep step 0 krail_noise_load

.control
set num_threads=1
tran 1n 2u
meas tran white_rms rms v(white)
meas tran step_rms rms v(step)
.endc
.end
