klomixcore input match, amplifier mode
.include $ROOT/spice/rf_stage.spice
.include $ROOT/spice/quad.spice
.include $ROOT/spice/if_out.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/lo_buffer.spice
.include $ROOT/spice/klomixcore.spice

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* quad held in one state
vhold lop lon dc 0.4

* rf port behind the measurement's bias tee
vsrc src 0 dc 0 ac 1
rsrc src drive 50
cblock drive rfin 100p

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options rshunt=1e10
.control
set num_threads=1
op
let iz_ua = 1e6*(@q.xdut.xrf.xq1a.qnpn13g2[ic] + @q.xdut.xrf.xq1b.qnpn13g2[ic] + @q.xdut.xrf.xq1c.qnpn13g2[ic] + @q.xdut.xrf.xq1d.qnpn13g2[ic] + @q.xdut.xrf.xq1e.qnpn13g2[ic] + @q.xdut.xrf.xq1f.qnpn13g2[ic] + @q.xdut.xrf.xq1g.qnpn13g2[ic] + @q.xdut.xrf.xq1h.qnpn13g2[ic] + @q.xdut.xrf.xq1i.qnpn13g2[ic] + @q.xdut.xrf.xq1j.qnpn13g2[ic])
let lob_hold_v = v(xdut.lobp) - v(xdut.lobn)
echo "iz_ua = $&iz_ua"
echo "lob_hold_v = $&lob_hold_v"

ac lin 15 860meg 930meg
let zin = v(rfin)/(-i(vsrc))
let s11 = db((zin - 50)/(zin + 50))
let s11_worst_db = vecmax(s11)
let rin_900_ohm = real(zin[8])
echo "s11_worst_db = $&s11_worst_db"
echo "rin_900_ohm = $&rin_900_ohm"

* datasheet figure: 200 fF across the port for a pad and its esd protection
let zpad = 1/(1/zin + j(2*pi*frequency*200e-15))
let s11_pad = db((zpad - 50)/(zpad + 50))
let s11_pad_worst_db = vecmax(s11_pad)
echo "s11_pad_worst_db = $&s11_pad_worst_db"
.endc
.end
