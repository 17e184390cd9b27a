klomixcore single-tone gain and 1 dB gain-error point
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

* one 900 MHz tone behind the measurement's bias tee; its level is set per run below
vtone tone 0 sin(0 0.02 900meg)
rsrc tone drive 50
cblock drive rfin 100p

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* clip_sweep=1 carries the sweep past the 1 dB point to +10 dBm, for the datasheet's curve
.param clip_sweep=0
.csparam clip_sweep={clip_sweep}

* the default reltol here: with 1e-4 the quad's step size collapsed at 0 dBm and -40 C
* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options method=gear rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ifp) v(ifn) v(rfin) i(vcc) v(xdut.iop) v(xdut.ion) v(xdut.iopq) v(xdut.ionq) v(xdut.cp) v(xdut.cn) v(xdut.xrf.e1a) v(xdut.xrf.c3) @r.xdut.rwiop[i] @r.xdut.rwion[i]

* -30 dBm reference, then 2 dB steps from -14 dBm. The first step that moves the gain 0.4 dB is
* run again from 1.5 dB lower in 0.5 dB steps, until the gain has moved 1.2 dB, so the 1 dB
* point is bracketed within 0.5 dB; the sweep then stops. The gain that steers the steps is a
* quick estimate from the last period; the post-processor measures every record again. With
* clip_sweep the sweep goes on from the next even level in 2 dB steps.
set clip_sweep = "$&clip_sweep"
echo "" > p1db_levels.txt
set level = -30
set step = 2
set refining = 0
set reference = 0
set done = 0
let index = 0
while index < 50
  let level = $level
  let amplitude = sqrt(8*50*exp(ln(10)*(level - 30)/10))
  alter @vtone[sin] = [ 0 $&amplitude 900meg ]

  * 30 ns to settle, 80 ns above +4 dBm where the input's dc block recharges, then one 10 ns
  * period and a little more
  let settle = 30n
  if level > 4
    let settle = 80n
  end
  let stop = settle + 10.1n
  tran 2p $&stop $&settle 5p
  let v_if = v(ifp) - v(ifn)
  let v_rf = v(rfin)
  let i_vcc = -i(vcc)

  if level = -6
    let quad_vce = v(xdut.cp) - v(xdut.iopq)
    let other = v(xdut.cn) - v(xdut.iopq)
    let quad_vce = (quad_vce + other - abs(quad_vce - other))/2
    let other = v(xdut.cp) - v(xdut.ionq)
    let quad_vce = (quad_vce + other - abs(quad_vce - other))/2
    let other = v(xdut.cn) - v(xdut.ionq)
    let quad_vce = (quad_vce + other - abs(quad_vce - other))/2
    let quad_vce_min_v = vecmin(quad_vce)
    echo "quad_vce_min_v = $&quad_vce_min_v"

    * rf stage, q1 and the q4 cascode
    let rf_vce = v(xdut.iop) - v(xdut.xrf.e1a)
    let other = v(xdut.ion) - v(xdut.xrf.c3)
    let rf_vce = (rf_vce + other - abs(rf_vce - other))/2
    let rf_vce_min_v = vecmin(rf_vce)
    echo "rf_vce_min_v = $&rf_vce_min_v"
    let vce_peak_q4_v = vecmax(v(xdut.ion) - v(xdut.xrf.c3))
    echo "vce_peak_q4_v = $&vce_peak_q4_v"

    * lowest emitter current of each quad side
    let quad_iop_min_ma = 1e3*vecmin(@r.xdut.rwiop[i])
    let quad_ion_min_ma = 1e3*vecmin(@r.xdut.rwion[i])
    echo "quad_iop_min_ma = $&quad_iop_min_ma"
    echo "quad_ion_min_ma = $&quad_ion_min_ma"
  end

  * gain estimate over the last 10 ns, on a uniform grid
  wrdata p1db_$&index v_if v_rf i_vcc
  linearize v_if v_rf
  let inside = time ge (time[length(time) - 1] - 10n)
  let weight = inside/mean(inside)
  let if_cos = mean(weight*v_if*cos(2*pi*100meg*time))
  let if_sin = mean(weight*v_if*sin(2*pi*100meg*time))
  let rf_cos = mean(weight*v_rf*cos(2*pi*900meg*time))
  let rf_sin = mean(weight*v_rf*sin(2*pi*900meg*time))
  let gain = 10*log10((if_cos^2 + if_sin^2)/(rf_cos^2 + rf_sin^2))
  let change = abs(gain - $reference)
  let next = level + $step
  let keep = 1
  if level = -30
    set reference = "$&gain"
    let next = -14
  else
    if $refining = 0
      if change >= 0.4
        * this record is replaced by the finer steps below it
        let keep = 0
        let next = level - 1.5
        set step = 0.5
        set refining = 1
      end
    else
      if $refining = 1
        if change >= 1.2
          set done = 1
          if $clip_sweep = 1
            set done = 0
            let next = 2*floor(level/2) + 2
            set step = 2
            set refining = 2
          end
        end
      end
    end
  end
  if keep = 1
    echo "p1db_$&index $&level" >> p1db_levels.txt
  end
  if next > 10.01
    set done = 1
  end
  set level = "$&next"

  destroy all
  setplot const
  let index = index + 1
  if $done = 1
    break
  end
end
.endc
.end
