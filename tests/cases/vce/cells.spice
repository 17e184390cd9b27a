* two blocks under one top, continuation lines and a spaced parameter included
.subckt top VCC GND OUT
xa VCC MID GND stage
xb MID OUT GND
+ stage
.ends top
.subckt stage VCC OUT GND
xq1 VCC IN E GND npn13G2 Nx = 1
xq2 OUT IN GND GND
+ npn13G2 Nx=1
xr1 E GND GND rsil w=1u l=10u
.ends stage
