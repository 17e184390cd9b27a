.subckt lo_buffer VCC LOP LON LOBP LOBN IBLO ENABLE GND

* bias mirror reference, one 50 uA unit
xmref IBLO IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* Every rsil is drawn as equal straight segments in series. Each further pair of heads adds
* 2 x 9 ohm, so a resistor of length l in n segments has l - (n - 1) x 1.337 um of body in
* all, which keeps its value within 0.03 % of one device of length l (the lengths in brackets).

* input self-bias
* 11 k (800 um) carries both 25 uA level-shift sinks, so VSELF sits a PTAT 0.55 V below VCC
xrself0 VCC self1 GND rsil w=0.5u l=48.745u
xrself1 self1 self2 GND rsil w=0.5u l=48.745u
xrself2 self2 self3 GND rsil w=0.5u l=48.745u
xrself3 self3 self4 GND rsil w=0.5u l=48.745u
xrself4 self4 self5 GND rsil w=0.5u l=48.745u
xrself5 self5 self6 GND rsil w=0.5u l=48.745u
xrself6 self6 self7 GND rsil w=0.5u l=48.745u
xrself7 self7 self8 GND rsil w=0.5u l=48.745u
xrself8 self8 self9 GND rsil w=0.5u l=48.745u
xrself9 self9 self10 GND rsil w=0.5u l=48.745u
xrself10 self10 self11 GND rsil w=0.5u l=48.745u
xrself11 self11 self12 GND rsil w=0.5u l=48.745u
xrself12 self12 self13 GND rsil w=0.5u l=48.745u
xrself13 self13 self14 GND rsil w=0.5u l=48.745u
xrself14 self14 self15 GND rsil w=0.5u l=48.745u
xrself15 self15 VSELF GND rsil w=0.5u l=48.745u
* 6 k (436 um) nominal keeps R_B above 5 k at the low resistor corner
xrinp0 LOP inp1 GND rsil w=0.5u l=53.33u
xrinp1 inp1 inp2 GND rsil w=0.5u l=53.33u
xrinp2 inp2 inp3 GND rsil w=0.5u l=53.33u
xrinp3 inp3 inp4 GND rsil w=0.5u l=53.33u
xrinp4 inp4 inp5 GND rsil w=0.5u l=53.33u
xrinp5 inp5 inp6 GND rsil w=0.5u l=53.33u
xrinp6 inp6 inp7 GND rsil w=0.5u l=53.33u
xrinp7 inp7 VSELF GND rsil w=0.5u l=53.33u
xrinn0 LON inn1 GND rsil w=0.5u l=53.33u
xrinn1 inn1 inn2 GND rsil w=0.5u l=53.33u
xrinn2 inn2 inn3 GND rsil w=0.5u l=53.33u
xrinn3 inn3 inn4 GND rsil w=0.5u l=53.33u
xrinn4 inn4 inn5 GND rsil w=0.5u l=53.33u
xrinn5 inn5 inn6 GND rsil w=0.5u l=53.33u
xrinn6 inn6 inn7 GND rsil w=0.5u l=53.33u
xrinn7 inn7 VSELF GND rsil w=0.5u l=53.33u

* ptat level shift to the pair bases
* 25 uA through R_B and 4 k (290 um) puts the bases 0.25 V (27 C) below VSELF, which keeps the pair
* near 0.9 to 1.1 V V_CE self-biased over supply and temperature. The stacked unit halves the ratio.
xrshp0 LOP shp1 GND rsil w=0.5u l=47.22u
xrshp1 shp1 shp2 GND rsil w=0.5u l=47.22u
xrshp2 shp2 shp3 GND rsil w=0.5u l=47.22u
xrshp3 shp3 shp4 GND rsil w=0.5u l=47.22u
xrshp4 shp4 shp5 GND rsil w=0.5u l=47.22u
xrshp5 shp5 BASEP GND rsil w=0.5u l=47.22u
xrshn0 LON shn1 GND rsil w=0.5u l=47.22u
xrshn1 shn1 shn2 GND rsil w=0.5u l=47.22u
xrshn2 shn2 shn3 GND rsil w=0.5u l=47.22u
xrshn3 shn3 shn4 GND rsil w=0.5u l=47.22u
xrshn4 shn4 shn5 GND rsil w=0.5u l=47.22u
xrshn5 shn5 BASEN GND rsil w=0.5u l=47.22u
xmshp0 BASEP IBLO SHIFTP GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmshp1 SHIFTP IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmshn0 BASEN IBLO SHIFTN GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmshn1 SHIFTN IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
* 200 fF passes the lo edges to the bases at full swing; the resistors set the held state
xcshp LOP BASEP cap_cmim w=11.55u l=11.55u
xcshn LON BASEN cap_cmim w=11.55u l=11.55u

* limiting pair, one unit a side near peak f_T at 1 mA, between tied dummies
* Two units a side would halve the current density, off the f_T peak, and double C_BC and
* C_CS on LOBP and LOBN, which slows the edges that set the core's intercept.
xqp LOBN BASEP TAIL GND npn13G2 Nx=1
xqn LOBP BASEN TAIL GND npn13G2 Nx=1
xqdummy0 GND GND GND GND npn13G2 Nx=1
xqdummy1 GND GND GND GND npn13G2 Nx=1

* tail, 20 units: 1.0 mA (27 C) sets 10-90 % edges under 100 ps into the quad and
* 30 fF at slow_hot, inside the buffer's 1.5 mA share of the supply budget
xmtail0 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail1 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail2 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail3 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail4 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail5 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail6 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail7 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail8 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail9 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail10 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail11 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail12 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail13 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail14 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail15 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail16 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail17 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail18 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmtail19 TAIL IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
* row-end dummies of the mirror row
xmdummy0 GND GND GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmdummy1 GND GND GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* output load and common mode
* 1280 (92 um) and 200 ohm (13.95 um) give 173 ohm a side, so 1.0 mA swings +-90 mV
* (27 C), which still switches the quad fully. A larger swing deepens the quad's emitter dips at each crossing,
* and the time the emitters take to slew through them, set by the class-AB current, was the
* core's main intermodulation source (+6.5 dBm IIP3 at the collectors with +-150 mV).
* Below about 3 V the stack is off and V_LOCM sits a PTAT 0.64 V (27 C) under VCC, so the
* quad keeps 0.3 V of V_CE at -6 dBm on 2.7 V. Above it the stack clamps V_LOCM through
* xrcm (102 um), which holds every HBT under 1.5 V at 3.6 V. xrcm is trimmed so that q1 and the
* quad reach the same static V_CE at 3.6 V and 125 C.
xrtopp0 VCC topp1 GND rsil w=0.5u l=45.33u
xrtopp1 topp1 LOBP GND rsil w=0.5u l=45.33u
xrtopn0 VCC topn1 GND rsil w=0.5u l=45.33u
xrtopn1 topn1 LOBN GND rsil w=0.5u l=45.33u
xrbotp0 LOBP botp1 GND rsil w=0.5u l=6.305u
xrbotp1 botp1 CMNODE GND rsil w=0.5u l=6.305u
xrbotn0 LOBN botn1 GND rsil w=0.5u l=6.305u
xrbotn1 botn1 CMNODE GND rsil w=0.5u l=6.305u
xrcm0 CMNODE cm1 GND rsil w=0.5u l=50.33u
xrcm1 cm1 STACK GND rsil w=0.5u l=50.33u

* three-diode stack
xqstack0 STACK STACK STACK1 GND npn13G2 Nx=1
xqstack1 STACK1 STACK1 STACK2 GND npn13G2 Nx=1
xqstack2 STACK2 STACK2 STACKOFF GND npn13G2 Nx=1

* off switch: with EN low nothing else of the buffer draws from VCC
xmstack STACKOFF ENABLE GND GND sg13_hv_nmos w=10u l=0.45u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

.ends lo_buffer
