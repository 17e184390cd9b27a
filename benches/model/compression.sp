klomixcore model parameters on transistors: amplifier-mode compression at 100 MHz, quad held
.include corner.spice
.include blocks.spice
.include klomixcore.spice

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* quad held in one state
vhold lop lon dc 0.4

* one 100 MHz tone behind a 10 nF bias tee; its level is set per run below
vtone tone 0 sin(0 0.01 100meg)
rsrc tone drive 50
cblock drive rfin 10n

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options method=gear rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ifp) v(ifn) v(rfin) i(vcc)

* -30 dBm reference, then into the if stage's clipping
echo "" > compression_levels.txt
foreach level -30 -10 -6 -3 0 3
  let amplitude = sqrt(8*50*exp(ln(10)*($level - 30)/10))
  alter @vtone[sin] = [ 0 $&amplitude 100meg ]

  * 30 ns to settle, then one 10 ns period and a little more
  tran 2p 40.1n 30n 5p
  let v_if = v(ifp) - v(ifn)
  let v_rf = v(rfin)
  let i_vcc = -i(vcc)
  wrdata compression_$level v_if v_rf i_vcc
  echo "compression_$level $level" >> compression_levels.txt
  destroy all
  setplot const
end
.endc
.end
