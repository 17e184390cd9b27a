klomixcore model parameters on transistors: lo buffer and quad driven by the lo alone
.include corner.spice
.include blocks.spice
.include klomixcore.spice

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* lo 800 MHz, 0.4 V peak-to-peak per pin from 50 ohm through 2 pF, from its mean, with an ac part
* for the small-signal gain
vlop lo_p 0 dc 0 pulse(-0.2 0.2 -30p 60p 60p 565p 1.25n) ac 0.5
vlon lo_n 0 dc 0 pulse(0.2 -0.2 -30p 60p 60p 565p 1.25n) ac 0.5 180
rlop lo_p lop_c 50
rlon lo_n lon_c 50
xclop lop_c lop cap_cmim w=36.5u l=36.5u
xclon lon_c lon cap_cmim w=36.5u l=36.5u

* rf port terminated, no tone
rsrc 0 drive 50
cblock drive rfin 100p

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options method=gear rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let vlocm = (v(lop) + v(lon))/2
echo "vlocm_v = $&vlocm"

* small-signal gain from the pins to the quad bases, and the pin admittance
ac lin 1 800meg 800meg
let lo_gain = mag((v(xdut.lobp) - v(xdut.lobn))/(v(lop) - v(lon)))
let pin = (v(lo_p) - v(lop_c))/(50*v(lop))
let pin_conductance = real(pin)
let pin_susceptance = imag(pin)
echo "lo_gain = $&lo_gain"
echo "pin_conductance = $&pin_conductance"
echo "pin_susceptance = $&pin_susceptance"

* 30 ns to settle, then two lo periods
tran 2p 32.5n 30n 5p
let v_pin = v(lop) - v(lon)
let v_base = v(xdut.lobp) - v(xdut.lobn)
wrdata lo.dat v_pin v_base
.endc
.end
