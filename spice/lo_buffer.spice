.subckt lo_buffer VCC LOP LON LOBP LOBN IBLO ENABLE GND

* bias mirror reference, one 50 uA unit
xmref IBLO IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* input self-bias
* 11 k carries both 25 uA level-shift sinks, so VSELF sits a PTAT 0.55 V below VCC
xrself VCC VSELF GND rsil w=0.5u l=800u
* 6 k nominal keeps R_B above 5 k at the low resistor corner
xrinp LOP VSELF GND rsil w=0.5u l=436u
xrinn LON VSELF GND rsil w=0.5u l=436u

* ptat level shift to the pair bases
* 25 uA through R_B and 4 k puts the bases 0.25 V (27 C) below VSELF, which keeps the pair
* near 0.9 to 1.1 V V_CE self-biased over supply and temperature. The stacked unit halves the ratio.
xrshp LOP BASEP GND rsil w=0.5u l=290u
xrshn LON BASEN GND rsil w=0.5u l=290u
xmshp0 BASEP IBLO SHIFTP GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmshp1 SHIFTP IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmshn0 BASEN IBLO SHIFTN GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmshn1 SHIFTN IBLO GND GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
* 200 fF passes the lo edges to the bases at full swing; the resistors set the held state
xcshp LOP BASEP cap_cmim w=11.55u l=11.55u
xcshn LON BASEN cap_cmim w=11.55u l=11.55u

* limiting pair, one unit a side near peak f_T at 1 mA
xqp LOBN BASEP TAIL GND npn13G2 Nx=1
xqn LOBP BASEN TAIL GND npn13G2 Nx=1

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

* output load and common mode
* 1280 and 200 ohm give 173 ohm a side, so 1.0 mA swings +-90 mV (27 C), which still
* switches the quad fully. A larger swing deepens the quad's emitter dips at each crossing,
* and the time the emitters take to slew through them, set by the class-AB current, was the
* core's main intermodulation source (+6.5 dBm IIP3 at the collectors with +-150 mV).
* Below about 3 V the stack is off and V_LOCM sits a PTAT 0.64 V (27 C) under VCC, so the
* quad keeps 0.3 V of V_CE at -6 dBm on 2.7 V. Above it the stack clamps V_LOCM through
* xrcm, which holds every HBT under 1.5 V at 3.6 V. xrcm is trimmed so that q1 and the
* quad reach the same static V_CE at 3.6 V and 125 C.
xrtopp VCC LOBP GND rsil w=0.5u l=92u
xrtopn VCC LOBN GND rsil w=0.5u l=92u
xrbotp LOBP CMNODE GND rsil w=0.5u l=13.95u
xrbotn LOBN CMNODE GND rsil w=0.5u l=13.95u
xrcm CMNODE STACK GND rsil w=0.5u l=102u

* three-diode stack
xqstack0 STACK STACK STACK1 GND npn13G2 Nx=1
xqstack1 STACK1 STACK1 STACK2 GND npn13G2 Nx=1
xqstack2 STACK2 STACK2 STACKOFF GND npn13G2 Nx=1

* off switch: with EN low nothing else of the buffer draws from VCC
xmstack STACKOFF ENABLE GND GND sg13_hv_nmos w=10u l=0.45u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

.ends lo_buffer
