.subckt krail_noise_load A VSS
r1 A VSS 1k
.ends krail_noise_load
