klomixcore two-tone products at one tone level
.include $ROOT/spice/klomixcore.spice

* tone level per run, from signoff's --at tone_dbm=...
.param level_dbm={tone_dbm}
.param tone_amplitude={sqrt(8*50*pow(10, (level_dbm - 30)/10))}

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

* two tones of level_dbm available each, 900 and 905 MHz, behind the measurement's bias tee
vtone1 tone1 0 sin(0 {tone_amplitude} 900meg)
vtone2 tone2 tone1 sin(0 {tone_amplitude} 905meg)
rsrc tone2 drive 50
cblock drive rfin 100p

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ifp) v(ifn) v(rfin) i(vcc) v(tone2)

* 30 ns to settle, then one 200 ns period and a little more
tran 2p 231n 30n 5p
let v_if = v(ifp) - v(ifn)
let v_rf = v(rfin)
let i_vcc = -i(vcc)
let v_src = v(tone2)
wrdata twotone.dat v_if v_rf i_vcc v_src
let idd_ma = 1e3*mean(i_vcc)
echo "idd_ma = $&idd_ma"
.endc
.end
