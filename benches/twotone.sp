klomixcore two-tone intercept, gain and supply current
.include $ROOT/spice/klomixcore.spice

.param tone_dbm=-25
.param cload=2p
.param tone_amplitude={sqrt(8*50*pow(10, (tone_dbm - 30)/10))}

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

* two tones of -25 dBm available, 900 and 905 MHz, behind the measurement's bias tee
vtone1 tone1 0 sin(0 {tone_amplitude} 900meg)
vtone2 tone2 tone1 sin(0 {tone_amplitude} 905meg)
rsrc tone2 drive 50
cblock drive rfin 100p

* if load, 2 pF unless a row sets another, behind 0 V sources that read its current
vloadp ifp loadp dc 0
vloadn ifn loadn dc 0
rload loadp loadn 2k
cload loadp loadn {cload}

* each side's sink current from one replica unit at the sinks' gate and the pin's voltage.
* The followers share every terminal, so the drawn if_out's units have no names to probe;
* their emitter current is the load's current plus the sinks'.
.param sink_units=28
.csparam sink_units={sink_units}
egate sink_gate 0 xdut.ibif 0 1
edrainp sink_drainp 0 ifp 0 1
edrainn sink_drainn 0 ifn 0 1
vsinkp sink_drainp sink_replicap dc 0
vsinkn sink_drainn sink_replican dc 0
xsinkp sink_replicap sink_gate 0 0 sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xsinkn sink_replican sink_gate 0 0 sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ifp) v(ifn) v(rfin) v(tone2) i(vcc) v(vcc)
+ v(xdut.iop) v(xdut.ion) v(xdut.iopq) v(xdut.ionq) v(xdut.cp) v(xdut.cn) v(xdut.ibrf) @r.xdut.rwiop[i] @r.xdut.rwion[i]
+ v(xdut.xrf.n) v(xdut.xrf.e1a) v(xdut.xrf.e2a) v(xdut.xrf.c3) v(xdut.xrf.e3a) v(xdut.xrf.ez1) v(xdut.xrf.b) v(xdut.xrf.ez2)
+ i(vloadp) i(vloadn) i(vsinkp) i(vsinkn)

* 30 ns to settle, then one 200 ns period and a little more
tran 2p 231n 30n 5p

let v_if = v(ifp) - v(ifn)
let v_rf = v(rfin)
let i_vcc = -i(vcc)
let v_core = v(xdut.cp) - v(xdut.cn)
let v_src = v(tone2)
wrdata twotone.dat v_if v_rf i_vcc v_core v_src

* highest v_bc of q1 and q4, on the base line, over the record
let vbc_rf = v(xdut.ibrf) - v(xdut.iop)
let other = v(xdut.ibrf) - v(xdut.ion)
let vbc_rf = (vbc_rf + other + abs(vbc_rf - other))/2
let rf_vbc_max_v = vecmax(vbc_rf)
echo "rf_vbc_max_v = $&rf_vbc_max_v"

* highest v_ce of one unit of each device group over the record
let vce_rf = v(xdut.iop) - v(xdut.xrf.e1a)
let other = v(xdut.xrf.n) - v(xdut.xrf.e2a)
let vce_rf = (vce_rf + other + abs(vce_rf - other))/2
let other = v(xdut.xrf.c3) - v(xdut.xrf.e3a)
let vce_rf = (vce_rf + other + abs(vce_rf - other))/2
let other = v(xdut.ion) - v(xdut.xrf.c3)
let vce_rf = (vce_rf + other + abs(vce_rf - other))/2
let other = v(xdut.ibrf) - v(xdut.xrf.ez1)
let vce_rf = (vce_rf + other + abs(vce_rf - other))/2
let other = v(xdut.xrf.b) - v(xdut.xrf.ez2)
let vce_rf = (vce_rf + other + abs(vce_rf - other))/2
let vce_quad = v(xdut.cp) - v(xdut.iopq)
let other = v(xdut.cn) - v(xdut.iopq)
let vce_quad = (vce_quad + other + abs(vce_quad - other))/2
let other = v(xdut.cp) - v(xdut.ionq)
let vce_quad = (vce_quad + other + abs(vce_quad - other))/2
let other = v(xdut.cn) - v(xdut.ionq)
let vce_quad = (vce_quad + other + abs(vce_quad - other))/2
let vce_if = v(vcc) - v(ifp)
let other = v(vcc) - v(ifn)
let vce_if = (vce_if + other + abs(vce_if - other))/2
let vce_peak_rf_v = vecmax(vce_rf)
let vce_peak_quad_v = vecmax(vce_quad)
let vce_peak_if_v = vecmax(vce_if)
let vce_peak_v = vecmax((vce_rf + vce_quad + abs(vce_rf - vce_quad))/2)
let vce_peak_v = (vce_peak_v + vce_peak_if_v + abs(vce_peak_v - vce_peak_if_v))/2
echo "vce_peak_v = $&vce_peak_v"
echo "vce_peak_rf_v = $&vce_peak_rf_v"
echo "vce_peak_quad_v = $&vce_peak_quad_v"
echo "vce_peak_if_v = $&vce_peak_if_v"

* q4, the cascode that the ion pair's current passes through
let vce_peak_q4_v = vecmax(v(xdut.ion) - v(xdut.xrf.c3))
echo "vce_peak_q4_v = $&vce_peak_q4_v"

* lowest emitter current of each quad side, the pair on iop and the pair on ion
let quad_iop_min_ma = 1e3*vecmin(@r.xdut.rwiop[i])
let quad_ion_min_ma = 1e3*vecmin(@r.xdut.rwion[i])
echo "quad_iop_min_ma = $&quad_iop_min_ma"
echo "quad_ion_min_ma = $&quad_ion_min_ma"

* lowest follower emitter current over the record
let follower_p = i(vloadp) + sink_units*i(vsinkp)
let follower_n = i(vloadn) + sink_units*i(vsinkn)
let follower_min = (follower_p + follower_n - abs(follower_p - follower_n))/2
let follower_min_ma = 1e3*vecmin(follower_min)
let follower_mean_ma = 1e3*mean(follower_p)
echo "follower_min_ma = $&follower_min_ma"
echo "follower_mean_ma = $&follower_mean_ma"
.endc
.end
