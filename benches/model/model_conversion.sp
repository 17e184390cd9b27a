klomixcore model: single-tone conversion gain at -30 dBm
.include corner.spice
.include model.spice
.param lo_pp = 0.4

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

* -30 dBm available at 900 MHz behind the measurement's bias tee
vtone tone 0 sin(0 {sqrt(8*50*1e-6)} 900meg)
rsrc tone drive 50
cblock drive rfin 100p

* if load, the specified one unless the bench sets another
.param load_ohm = 2k
rload ifp ifn {load_ohm}
cload ifp ifn 2p

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
pre_osdi klomixcore.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 40.1n 30n 5p
let v_if = v(ifp) - v(ifn)
let v_rf = v(rfin)
let i_vcc = -i(vcc)
wrdata model_conversion.dat v_if v_rf i_vcc
.endc
.end
