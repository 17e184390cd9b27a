klomixcore two-tone with the lo buffer replaced by a swept drive at the quad bases
.include $ROOT/spice/rf_stage.spice
.include $ROOT/spice/quad.spice
.include $ROOT/spice/if_out.spice
.include $ROOT/spice/bias.spice

* drive per side: peak swing, common mode, source resistance and 0-100 % edge
.param lo_swing=0.153
.param lo_cm=2.34
.param lo_ohm=300
.param lo_edge=85p
.param tone_dbm=-25
.param tone_amplitude={sqrt(8*50*pow(10, (tone_dbm - 30)/10))}

vcc vcc 0 {vdd}
ven en 0 1.2

* the mixer as klomixcore wires it, less lo_buffer, with the same estimated wire loads
xrf rfin iop ion ibrf 0 rf_stage
xquad iop ion lobp lobn cp cn 0 quad
xif vcc cp cn ifp ifn ibif 0 if_out
xbias vcc en ibrf iblo ibif enable 0 bias
xwrf rfin 0 cparasitic c=15f
xwiop iop 0 cparasitic c=20f
xwion ion 0 cparasitic c=20f
xwlobp lobp 0 cparasitic c=30f
xwlobn lobn 0 cparasitic c=30f
xwcp cp 0 cparasitic c=20f
xwcn cn 0 cparasitic c=20f
xwibrf ibrf 0 cparasitic c=10f
xwibif ibif 0 cparasitic c=10f

* lo 800 MHz at the quad bases, from its mean
vlop lo_p 0 pulse({lo_cm - lo_swing} {lo_cm + lo_swing} {-lo_edge/2} {lo_edge} {lo_edge} {625p - lo_edge} 1.25n)
vlon lo_n 0 pulse({lo_cm + lo_swing} {lo_cm - lo_swing} {-lo_edge/2} {lo_edge} {lo_edge} {625p - lo_edge} 1.25n)
rlop lo_p lobp {lo_ohm}
rlon lo_n lobn {lo_ohm}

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
save v(ifp) v(ifn) v(rfin) v(tone2) i(vcc) v(cp) v(cn) v(iop) v(ion) v(ibrf)

* 30 ns to settle, then one 200 ns period and a little more
tran 2p 231n 30n 5p
let v_if = v(ifp) - v(ifn)
let v_rf = v(rfin)
let i_vcc = -i(vcc)
let v_core = v(cp) - v(cn)
let v_src = v(tone2)
wrdata twotone.dat v_if v_rf i_vcc v_core v_src

let vbc_rf = v(ibrf) - v(iop)
let other = v(ibrf) - v(ion)
let vbc_rf = (vbc_rf + other + abs(vbc_rf - other))/2
let rf_vbc_max_v = vecmax(vbc_rf)
echo "rf_vbc_max_v = $&rf_vbc_max_v"
.endc
.end
