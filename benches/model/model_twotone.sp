klomixcore model: two-tone intercept
.include corner.spice
.include model.spice
.param lo_pp = 0.4
.param tone_dbm = -25
.param tone_amplitude = {sqrt(8*50*pow(10, (tone_dbm - 30)/10))}

vcc vcc 0 {vdd}
ven en 0 1.2
nmix vcc 0 en rfin lop lon ifp ifn klomixcore_model

* lo 800 MHz, lo_pp peak-to-peak per pin from 50 ohm through 2 pF, from its mean
vlop lo_p 0 pulse({-lo_pp/2} {lo_pp/2} -30p 60p 60p 565p 1.25n)
vlon lo_n 0 pulse({lo_pp/2} {-lo_pp/2} -30p 60p 60p 565p 1.25n)
rlop lo_p lop_c 50
rlon lo_n lon_c 50
xclop lop_c lop cap_cmim w=36.5u l=36.5u
xclon lon_c lon cap_cmim w=36.5u l=36.5u

* two tones of -25 dBm available, 900 and 905 MHz, behind the measurement's bias tee
vtone1 tone1 0 sin(0 {tone_amplitude} 900meg)
vtone2 tone2 tone1 sin(0 {tone_amplitude} 905meg)
rsrc tone2 drive 50
cblock drive rfin 100p

* if load
rload ifp ifn 2k
cload ifp ifn 2p

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
pre_osdi klomixcore.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* 30 ns to settle, then one 200 ns period and a little more
tran 2p 231n 30n 5p
let v_if = v(ifp) - v(ifn)
let v_rf = v(rfin)
let i_vcc = -i(vcc)
let v_src = v(tone2)
wrdata model_twotone.dat v_if v_rf i_vcc v_src
.endc
.end
