klomixcore single-tone gain and 1 dB gain-error point
.include $ROOT/spice/klomixcore.spice

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* lo 800 MHz, 0.4 V peak-to-peak per pin from 50 ohm through 2 pF
vlop lo_p 0 pulse(-0.2 0.2 0 60p 60p 565p 1.25n)
vlon lo_n 0 pulse(0.2 -0.2 0 60p 60p 565p 1.25n)
rlop lo_p lop_c 50
rlon lo_n lon_c 50
xclop lop_c lop cap_cmim w=36.5u l=36.5u
xclon lon_c lon cap_cmim w=36.5u l=36.5u

* one 900 MHz tone behind the measurement's bias tee; its level is set per run below
vtone tone 0 sin(0 0.02 900meg)
rsrc tone drive 50
cblock drive rfin 100p

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* the default reltol here: with 1e-4 the quad's step size collapsed at 0 dBm and -40 C
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ifp) v(ifn) v(rfin) i(vcc) v(xdut.iop) v(xdut.ion) v(xdut.cp) v(xdut.cn) v(xdut.xrf.e1a) v(xdut.xrf.c3)

* -30 dBm reference, then 2 dB steps from -12 to +10 dBm, where the gain can move; -28 to
* -14 dBm are not run, to keep the bench inside its share of the ci time
echo "" > p1db_levels.txt
let index = 0
while index < 13
  let level = -14 + 2*index
  if index = 0
    let level = -30
  end
  let amplitude = sqrt(8*50*exp(ln(10)*(level - 30)/10))
  alter @vtone[sin] = [ 0 $&amplitude 900meg ]

  * 30 ns to settle, then one 10 ns period and a little more
  tran 2p 40.1n 30n 5p
  let v_if = v(ifp) - v(ifn)
  let v_rf = v(rfin)
  let i_vcc = -i(vcc)
  wrdata p1db_$&index v_if v_rf i_vcc
  echo "p1db_$&index $&level" >> p1db_levels.txt

  if level = -6
    let quad_vce = v(xdut.cp) - v(xdut.iop)
    let other = v(xdut.cn) - v(xdut.iop)
    let quad_vce = (quad_vce + other - abs(quad_vce - other))/2
    let other = v(xdut.cp) - v(xdut.ion)
    let quad_vce = (quad_vce + other - abs(quad_vce - other))/2
    let other = v(xdut.cn) - v(xdut.ion)
    let quad_vce = (quad_vce + other - abs(quad_vce - other))/2
    let quad_vce_min_v = vecmin(quad_vce)
    echo "quad_vce_min_v = $&quad_vce_min_v"

    * rf stage, q1 and the q4 cascode
    let rf_vce = v(xdut.iop) - v(xdut.xrf.e1a)
    let other = v(xdut.ion) - v(xdut.xrf.c3)
    let rf_vce = (rf_vce + other - abs(rf_vce - other))/2
    let rf_vce_min_v = vecmin(rf_vce)
    echo "rf_vce_min_v = $&rf_vce_min_v"
  end
  destroy all
  setplot const
  let index = index + 1
end
.endc
.end
