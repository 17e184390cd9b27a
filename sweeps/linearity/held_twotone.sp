klomixcore two-tone with the quad held, read at the quad collectors
.include $ROOT/spice/rf_stage.spice
.include $ROOT/spice/quad.spice
.include $ROOT/spice/if_out.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/lo_buffer.spice
.include $ROOT/spice/klomixcore.spice

.param tone_dbm=-25
.param tone_amplitude={sqrt(8*50*pow(10, (tone_dbm - 30)/10))}

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* quad held in one state
vhold lop lon dc 0.4

* two tones of -25 dBm available, 900 and 905 MHz, behind the measurement's bias tee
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
save v(rfin) v(tone2) v(xdut.cp) v(xdut.cn) v(xdut.iop) v(xdut.ion) v(xdut.iopq) v(xdut.ionq) v(xdut.ibrf) v(xdut.lobp) v(xdut.lobn)

* 100 ns to settle, then one 200 ns period and a little more. After 30 ns the bias still
* drifts at slow_hot, and its leakage buried the weaker IM3 line (8 dB over the floor)
tran 2p 301n 100n 5p
let v_rf = v(rfin)
let v_core = v(xdut.cp) - v(xdut.cn)
let v_src = v(tone2)
wrdata held.dat v_rf v_core v_src

* q1 and q4 on the base line, and the quad
let vbc_rf = v(xdut.ibrf) - v(xdut.iop)
let other = v(xdut.ibrf) - v(xdut.ion)
let vbc_rf = (vbc_rf + other + abs(vbc_rf - other))/2
let rf_vbc_max_v = vecmax(vbc_rf)
let quad_vce = v(xdut.cp) - v(xdut.iopq)
let other = v(xdut.cn) - v(xdut.ionq)
let quad_vce = (quad_vce + other - abs(quad_vce - other))/2
let quad_vce_min_v = vecmin(quad_vce)
let lob_hold_v = mean(v(xdut.lobp) - v(xdut.lobn))
echo "rf_vbc_max_v = $&rf_vbc_max_v"
echo "quad_vce_min_v = $&quad_vce_min_v"
echo "lob_hold_v = $&lob_hold_v"
.endc
.end
