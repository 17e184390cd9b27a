klomixcore input match from 700 MHz to 1.1 GHz, amplifier mode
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
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let iz_ua = 1e6*(@q.xdut.xrf.xq1a.qnpn13g2[ic] + @q.xdut.xrf.xq1b.qnpn13g2[ic] + @q.xdut.xrf.xq1c.qnpn13g2[ic] + @q.xdut.xrf.xq1d.qnpn13g2[ic] + @q.xdut.xrf.xq1e.qnpn13g2[ic] + @q.xdut.xrf.xq1f.qnpn13g2[ic] + @q.xdut.xrf.xq1g.qnpn13g2[ic] + @q.xdut.xrf.xq1h.qnpn13g2[ic] + @q.xdut.xrf.xq1i.qnpn13g2[ic] + @q.xdut.xrf.xq1j.qnpn13g2[ic])
let lob_hold_v = v(xdut.lobp) - v(xdut.lobn)
echo "iz_ua = $&iz_ua"
echo "lob_hold_v = $&lob_hold_v"

* 5 MHz steps, so the band edges 860 and 930 MHz are points
ac lin 81 700meg 1.1g
let zin = v(rfin)/(-i(vsrc))
let s11_db = db((zin - 50)/(zin + 50))
let rin_ohm = real(zin)
let xin_ohm = imag(zin)
wrdata s11_sweep.dat s11_db rin_ohm xin_ohm
.endc
.end
