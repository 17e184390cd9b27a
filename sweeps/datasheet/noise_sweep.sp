klomixcore amplifier-mode noise figure estimate from 20 MHz to 1.2 GHz, quad held
.include $ROOT/spice/klomixcore.spice

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* quad held in one state
vhold lop lon dc 0.4

* rf port behind a 10 nF bias tee, so the if band passes
vsrc src 0 dc 0 ac 1
rsrc src drive 50
cblock drive rfin 10n

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* circuit temperature in kelvin, for the source's own noise
btemp kelvin 0 v=temper+273.15

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let lob_hold_v = v(xdut.lobp) - v(xdut.lobn)
let kelvin = v(kelvin)
echo "lob_hold_v = $&lob_hold_v"

* 10 MHz steps, so 100 MHz is a point
noise v(ifp,ifn) vsrc lin 119 20meg 1.2g
setplot noise1
let source_density = 4*1.380649e-23*op1.kelvin*50
let reference_density = 4*1.380649e-23*290*50
let nf_db = 10*log10(1 + (inoise_spectrum^2 - source_density)/reference_density)
let input_noise_nv = 1e9*inoise_spectrum
wrdata noise_sweep.dat nf_db input_noise_nv
let nf_100mhz_db = nf_db[8]
echo "nf_100mhz_db = $&nf_100mhz_db"
.endc
.end
