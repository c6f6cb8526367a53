name = "aon_0v8"
kit = "ihp-sg13g2"

[supply]
vin_min = "1.0 V"
vin_nominal = "1.2 V
vin_max = "1.32 V"
