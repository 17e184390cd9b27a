klomixcore model: amplifier mode, quad held
.include corner.spice
.include model.spice

vcc vcc 0 {vdd}
ven en 0 1.2
nmix vcc 0 en rfin lop lon ifp ifn klomixcore_model

* quad held in one state
vhold lop lon dc 0.4

* rf port behind a 10 nF bias tee
vsrc src 0 dc 0 ac 1
rsrc src drive 50
cblock drive rfin 10n

* if load
rload ifp ifn 2k
cload ifp ifn 2p

.control
pre_osdi klomixcore.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 20 1meg 1g
let h_mag = mag((v(ifp) - v(ifn))/v(rfin))
let zin = v(rfin)/(-i(vsrc))
let zin_real = real(zin)
let zin_imag = imag(zin)
wrdata model_held_ac.dat h_mag zin_real zin_imag

noise v(ifp,ifn) vsrc lin 16 95meg 110meg 1
setplot noise1
let input_noise = inoise_spectrum
wrdata model_held_noise.dat input_noise
.endc
.end
