klomixcore amplifier-mode noise figure (estimate from .noise, quad held)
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
op
let lob_hold_v = v(xdut.lobp) - v(xdut.lobn)
let kelvin = v(kelvin)
echo "lob_hold_v = $&lob_hold_v"

* if band, where mixing puts the signal
noise v(ifp,ifn) vsrc lin 16 95meg 110meg 1
setplot noise2
print all > noise_parts.txt
setplot noise1
let source_density = 4*1.380649e-23*op1.kelvin*50
let reference_density = 4*1.380649e-23*290*50
let nf = 10*log10(1 + (inoise_spectrum^2 - source_density)/reference_density)
let nf_db = vecmax(nf)
let input_nv = 1e9*vecmax(inoise_spectrum)
echo "nf_db = $&nf_db"
echo "input_noise_nv = $&input_nv"

* rf band, for comparison only: the if filter attenuates here
noise v(ifp,ifn) vsrc lin 3 895meg 905meg 1
setplot noise3
let nf = 10*log10(1 + (inoise_spectrum^2 - noise1.source_density)/noise1.reference_density)
let nf_900mhz_db = nf[1]
echo "nf_900mhz_db = $&nf_900mhz_db"
.endc
.end
