* resistor and capacitor driven by one ramp
VIN in 0 PWL(0 0 1e-10 1.8)
R1 in out 1e3
C1 out 0 1e-12
.end
