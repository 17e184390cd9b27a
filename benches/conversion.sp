klomixcore single-tone conversion gain at -30 dBm
.include $ROOT/spice/rf_stage.spice
.include $ROOT/spice/quad.spice
.include $ROOT/spice/if_out.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/lo_buffer.spice
.include $ROOT/spice/klomixcore.spice

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* lo 800 MHz, 0.4 V peak-to-peak per pin from 50 ohm through 2 pF, from its mean
vlop lo_p 0 pulse(-0.2 0.2 -30p 60p 60p 565p 1.25n)
vlon lo_n 0 pulse(0.2 -0.2 -30p 60p 60p 565p 1.25n)
rlop lo_p lop_c 50
rlon lo_n lon_c 50
xclop lop_c lop cap_cmim w=36.5u l=36.5u
xclon lon_c lon cap_cmim w=36.5u l=36.5u

* -30 dBm available at 900 MHz behind the measurement's bias tee
vtone tone 0 sin(0 {sqrt(8*50*1e-6)} 900meg)
rsrc tone drive 50
cblock drive rfin 100p

* if load, the specified one unless the model bench sets another
.param load_ohm = 2k
rload ifp ifn {load_ohm}
cload ifp ifn 2p

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options method=gear rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ifp) v(ifn) v(rfin) i(vcc)

* 30 ns to settle, then one 10 ns period and a little more
tran 2p 40.1n 30n 5p
let v_if = v(ifp) - v(ifn)
let v_rf = v(rfin)
let i_vcc = -i(vcc)
wrdata conversion.dat v_if v_rf i_vcc
.endc
.end
