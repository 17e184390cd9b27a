klomixcore operating point in every static lo state
.include $ROOT/spice/klomixcore.spice

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* lo pins: self-biased with the hold opened, or held by 0.4 V either way
vhold lop hold dc 0.4
rhold hold lon 1m

* rf port behind the measurement's bias tee
rsrc rfin_src 0 50
cblock rfin_src rfin 100p

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options rshunt=1e10
.control
set num_threads=1
echo "hot self op_hot_self.txt" > vce_states.txt
echo "hot plus op_hot_plus.txt" >> vce_states.txt
echo "hot minus op_hot_minus.txt" >> vce_states.txt
echo "cold self op_cold_self.txt" >> vce_states.txt
echo "cold plus op_cold_plus.txt" >> vce_states.txt
echo "cold minus op_cold_minus.txt" >> vce_states.txt

* the row's conditions, then 3.6 V at -40 C
let set = 0
while set < 2
  if set = 1
    option temp=-40
    alter vcc dc=3.6
  end
  let state = 0
  while state < 3
    if state = 0
      alter rhold resistance=1e12
    else
      alter rhold resistance=1e-3
    end
    if state = 2
      alter vhold dc=-0.4
    else
      alter vhold dc=0.4
    end
    op
    let iz_ua = 1e6*(@q.xdut.xrf.xq1a.qnpn13g2[ic] + @q.xdut.xrf.xq1b.qnpn13g2[ic] + @q.xdut.xrf.xq1c.qnpn13g2[ic] + @q.xdut.xrf.xq1d.qnpn13g2[ic] + @q.xdut.xrf.xq1e.qnpn13g2[ic] + @q.xdut.xrf.xq1f.qnpn13g2[ic] + @q.xdut.xrf.xq1g.qnpn13g2[ic] + @q.xdut.xrf.xq1h.qnpn13g2[ic] + @q.xdut.xrf.xq1i.qnpn13g2[ic] + @q.xdut.xrf.xq1j.qnpn13g2[ic])
    let lob_v = v(xdut.lobp) - v(xdut.lobn)
    let idd_ma = -1e3*i(vcc)
    if set = 0
      if state = 0
        print all > op_hot_self.txt
      end
      if state = 1
        print all > op_hot_plus.txt
      end
      if state = 2
        print all > op_hot_minus.txt
      end
    else
      if state = 0
        print all > op_cold_self.txt
      end
      if state = 1
        print all > op_cold_plus.txt
      end
      if state = 2
        print all > op_cold_minus.txt
      end
    end
    destroy all
    let state = state + 1
  end
  let set = set + 1
end
.endc
.end
