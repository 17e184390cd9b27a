klomixcore start-up from the enable step and from a supply ramp, lo held
.include $ROOT/spice/rf_stage.spice
.include $ROOT/spice/quad.spice
.include $ROOT/spice/if_out.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/lo_buffer.spice
.include $ROOT/spice/klomixcore.spice

* both runs step their sources from the same deck: vcc ramps in 10 us with en high, and
* en steps at 3 us after vcc has come up with en low
vcc vcc 0 dc {vdd} pwl(0 {vdd})
ven en 0 dc 1.2 pwl(0 1.2)
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* quad held in one state, so the lo does not move the supply current
vhold lop lon dc 0.4

* rf port behind the measurement's bias tee
rsrc rfin_src 0 50
cblock rfin_src rfin 100p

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

* live reference
op
let iz_ua = 1e6*(@q.xdut.xrf.xq1a.qnpn13g2[ic] + @q.xdut.xrf.xq1b.qnpn13g2[ic] + @q.xdut.xrf.xq1c.qnpn13g2[ic] + @q.xdut.xrf.xq1d.qnpn13g2[ic] + @q.xdut.xrf.xq1e.qnpn13g2[ic] + @q.xdut.xrf.xq1f.qnpn13g2[ic] + @q.xdut.xrf.xq1g.qnpn13g2[ic] + @q.xdut.xrf.xq1h.qnpn13g2[ic] + @q.xdut.xrf.xq1i.qnpn13g2[ic] + @q.xdut.xrf.xq1j.qnpn13g2[ic])
let i_vcc = -i(vcc)
echo "iz_ua $&iz_ua" > startup_live.txt
echo "i_vcc $&i_vcc" >> startup_live.txt
let vdd_now = v(vcc)
echo "iz_ua = $&iz_ua"
echo "startup_en.dat 3e-6 14e-6" > startup_runs.txt
echo "startup_ramp.dat 10e-6 21e-6" >> startup_runs.txt
echo "startup_en.dat 2.5e-6 3e-6" > startup_off.txt

* enable step, supply up
* the supply comes up first with en low, because the all-off operating point at full
* supply did not converge at fast_hot. The off current is read over the last 0.5 us
* before the step.
alter @vcc[pwl] = [ 0 0 1u $&op1.vdd_now ]
alter @ven[pwl] = [ 0 0 3u 0 3.01u 1.2 ]
tran 2n 14u 0 10n
let i_vcc = -i(vcc)
wrdata startup_en.dat i_vcc

* supply ramp, enable held high
alter @ven[pwl] = [ 0 1.2 ]
alter @vcc[pwl] = [ 0 0 10u $&op1.vdd_now ]
tran 2n 21u 0 10n
let i_vcc = -i(vcc)
wrdata startup_ramp.dat i_vcc
.endc
.end
