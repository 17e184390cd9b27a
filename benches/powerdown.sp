klomixcore power-down from the on state, en from 1.2 V to 0 V, 200 us held low
.include $ROOT/spice/rf_stage.spice
.include $ROOT/spice/quad.spice
.include $ROOT/spice/if_out.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/lo_buffer.spice
.include $ROOT/spice/klomixcore.spice

vcc vcc 0 {vdd}
ven en_src 0 dc 1.2 pwl(0 1.2 5u 1.2 5.1u 0)
ren en_src en 1k
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* lo pins ac-coupled from 50 ohm sources at 0 V, no lo running
rlop lop_c 0 50
rlon lon_c 0 50
xclop lop_c lop cap_cmim w=36.5u l=36.5u
xclon lon_c lon cap_cmim w=36.5u l=36.5u

* rf port behind the measurement's bias tee, no signal
rsrc rfin_src 0 50
cblock rfin_src rfin 100p

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C. trtol=0.5 and the 100 ns edge on en: with the
* default trtol and a 10 ns edge the turn-off stopped on "timestep too small" at several
* corners, at rf stage and lo buffer HBTs. pivrel=1e-2: with the bias cell's IBRF hold in
* place the turn-off at slow_cold stopped the same way without it.
.options method=gear reltol=1e-4 trtol=0.5 rshunt=1e10 pivrel=1e-2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* the on state before en falls
op
let iz_ua = 1e6*(@q.xdut.xrf.xq1a.qnpn13g2[ic] + @q.xdut.xrf.xq1b.qnpn13g2[ic] + @q.xdut.xrf.xq1c.qnpn13g2[ic] + @q.xdut.xrf.xq1d.qnpn13g2[ic] + @q.xdut.xrf.xq1e.qnpn13g2[ic] + @q.xdut.xrf.xq1f.qnpn13g2[ic] + @q.xdut.xrf.xq1g.qnpn13g2[ic] + @q.xdut.xrf.xq1h.qnpn13g2[ic] + @q.xdut.xrf.xq1i.qnpn13g2[ic] + @q.xdut.xrf.xq1j.qnpn13g2[ic])
let i_vcc = -i(vcc)
echo "iz_ua $&iz_ua" > powerdown_on.txt
echo "i_vcc $&i_vcc" >> powerdown_on.txt
echo "powerdown.dat 5e-6 205e-6" > powerdown_run.txt

* en falls at 5 us and the state 200 us later is judged. The first run keeps every node
* over its last microsecond only, and the second the supply current over the whole record.
tran 20n 205u 204u 100n
wrdata powerdown_nodes.dat all
save i(vcc) v(xdut.ibrf)
tran 20n 205u 0 100n
let i_vcc = -i(vcc)
let v_ibrf = v(xdut.ibrf)
wrdata powerdown.dat i_vcc v_ibrf
.endc
.end
