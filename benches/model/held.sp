klomixcore model parameters on transistors: amplifier mode, quad held
.include corner.spice
.include blocks.spice
.include klomixcore.spice

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* quad held in one state
vhold lop lon dc 0.4

* rf port behind a 10 nF bias tee, so the if band passes
vsrc src 0 dc 0 ac 1
rsrc src drive 50
cblock drive rfin 10n

* test currents across the quad's collectors and across the if pins, off until used
itest xdut.cp xdut.cn dc 0 ac 0
iout ifn ifp dc 0 ac 0

* if load
rload ifp ifn 2k
cload ifp ifn 2p

btemp kelvin 0 v=temper+273.15

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C. pivrel=1e-2: with the bias cell's IBRF hold in
* place the quad-steering operating point at fast_hot stopped on "timestep too small"
* without it.
.options rshunt=1e10 pivrel=1e-2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* operating point: output common mode and supply current
op
let vocm = (v(ifp) + v(ifn))/2
let idd_ma = -1e3*i(vcc)
let lob_hold_v = v(xdut.lobp) - v(xdut.lobn)
let kelvin = v(kelvin)
echo "vocm_v = $&vocm"
echo "idd_ma = $&idd_ma"
echo "lob_hold_v = $&lob_hold_v"
echo "kelvin = $&kelvin"

* input impedance and amplifier-mode gain
ac dec 20 1meg 1g
let h = (v(ifp) - v(ifn))/v(rfin)
let zin = v(rfin)/(-i(vsrc))
let h_mag = mag(h)
let zin_real = real(zin)
let zin_imag = imag(zin)
wrdata held_ac.dat h_mag zin_real zin_imag

* input-referred noise in the if band
noise v(ifp,ifn) vsrc lin 16 95meg 110meg 1
setplot noise1
let input_noise = inoise_spectrum
wrdata held_noise.dat input_noise

* if load and followers, from a current across the collectors
alter @vsrc[acmag] = 0
alter @itest[acmag] = 1
ac dec 20 1meg 1g
let zl = v(xdut.cp) - v(xdut.cn)
let zl_mag = mag(zl)
let follower = mag((v(ifp) - v(ifn))/zl)
wrdata load_ac.dat zl_mag follower

* followers unloaded, then the differential output impedance by a current into the pins
alter rload = 1e12
alter cload = 1e-21
ac dec 20 1meg 1g
let follower_open = mag((v(ifp) - v(ifn))/(v(xdut.cp) - v(xdut.cn)))
wrdata follower_open_ac.dat follower_open
alter @itest[acmag] = 0
alter @iout[acmag] = 1
ac dec 20 1meg 1g
let zout_mag = mag(v(ifp) - v(ifn))
wrdata output_ac.dat zout_mag
alter @iout[acmag] = 0
alter rload = 2k
alter cload = 2p

* quad steering: the lo pins 5 mV apart, gain at 1 mhz
alter @itest[acmag] = 0
alter @vsrc[acmag] = 1
alter vhold dc = 0.005
op
let lob_small_v = v(xdut.lobp) - v(xdut.lobn)
echo "lob_small_v = $&lob_small_v"
ac lin 1 1meg 1meg
let h_small = mag((v(ifp) - v(ifn))/v(rfin))
echo "gain_small = $&h_small"
.endc
.end
