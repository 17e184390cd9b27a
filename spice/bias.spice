.subckt bias VCC EN IBRF IBLO IBIF ENABLE GND

* delta-vbe pair, 1:8, drawn as one 3x3 centroid with xq1 in the middle
xq1 base base GND GND npn13G2 Nx=1
xq2a collector base emitter GND npn13G2 Nx=1
xq2b collector base emitter GND npn13G2 Nx=1
xq2c collector base emitter GND npn13G2 Nx=1
xq2d collector base emitter GND npn13G2 Nx=1
xq2e collector base emitter GND npn13G2 Nx=1
xq2f collector base emitter GND npn13G2 Nx=1
xq2g collector base emitter GND npn13G2 Nx=1
xq2h collector base emitter GND npn13G2 Nx=1

* ptat resistor, V_T*ln(8)/10 uA = 5.4 kohm in eight equal segments
* length trimmed for 65 uA at IBRF at tt, 27 C
xr1 emitter tap1 GND rsil w=1u l=99.3u
xr2 tap1 tap2 GND rsil w=1u l=99.3u
xr3 tap2 tap3 GND rsil w=1u l=99.3u
xr4 tap3 tap4 GND rsil w=1u l=99.3u
xr5 tap4 tap5 GND rsil w=1u l=99.3u
xr6 tap5 tap6 GND rsil w=1u l=99.3u
xr7 tap6 tap7 GND rsil w=1u l=99.3u
xr8 tap7 GND GND rsil w=1u l=99.3u
* tied end dummies, so that xr1 and xr8 etch like the inner segments
xrdummy1 GND GND GND rsil w=1u l=99.3u
xrdummy2 GND GND GND rsil w=1u l=99.3u

* cascodes hold the xq2 collectors near one V_BE, so no HBT sees the supply
xmcascode1 cascode cascode base GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcascode2 mirror cascode collector GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* pmos mirror, two 5 uA units a branch, so the cell's own two branches draw 20 uA
* unit w/l = 4u/2u stays saturated with 0.9 V across it (IBRF at 1.8 V on 2.7 V), and
* keeps the gate line small enough to settle in 0.3 us
xmref1a mirror mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmref1b mirror mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmref2a cascode mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmref2b cascode mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* IBRF, 13 units of 5 uA
xmrf01 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf02 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf03 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf04 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf05 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf06 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf07 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf08 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf09 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf10 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf11 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf12 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrf13 IBRF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* IBLO, 10 units of 5 uA
xmlo01 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlo02 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlo03 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlo04 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlo05 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlo06 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlo07 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlo08 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlo09 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlo10 IBLO mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* IBIF, 10 units of 5 uA
xmif01 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmif02 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmif03 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmif04 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmif05 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmif06 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmif07 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmif08 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmif09 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmif10 IBIF mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* enable level shift
* ENABLE is the shifted level at VCC swing, which also opens the lo buffer's off switch.
* EN drives gates only, so it may sit above VCC while the supply ramps. The long pmos
* limits the current against xmlevel_n to under 0.6 uA with EN at 1.0 V and VCC at 3.6 V,
* and still outpulls xmlevel_n's leakage with EN at 0.3 V at 125 C.
xmlevel_n disable EN GND GND sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlevel_p disable EN VCC VCC sg13_hv_pmos w=0.5u l=60u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvert_n enable disable GND GND sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xminvert_p enable disable VCC VCC sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* off state
xmoff_mirror mirror enable VCC VCC sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmoff_cascode cascode disable GND GND sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmoff_kick kick disable GND GND sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* the base line is held low when off because the operating point failed to converge
* with it floating (ss, 125 C)
xmoff_base base disable GND GND sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* IBRF is held low when off, because leakage into its 30 pF otherwise turns q1 and q4 on,
* and at 125 C their collector-base avalanche then holds them on. The switch has its own
* inverter from enable: gated from the weakly pulled disable line instead, the operating
* point at ff, 3.6 V and 125 C failed to converge in two held lo states.
xmhold_n hold enable GND GND sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmhold_p hold enable VCC VCC sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmoff_ibrf IBRF hold GND GND sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start-up
* one 5 uA unit senses the cell. Its copy in xmsense_sink outpulls the 0.3 to 1.2 uA
* of xmkick_pullup once the cell reaches a quarter of its current, and the kick device
* is then off (its gate near 20 mV).
xmsense sense mirror VCC VCC sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsense_diode sense sense GND GND sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsense_sink kick sense GND GND sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmkick_pullup kick disable VCC VCC sg13_hv_pmos w=0.5u l=60u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmkick mirror kick GND GND sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends bias
