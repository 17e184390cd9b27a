.subckt lo_buffer VCC LOP LON LOBP LOBN IBLO GND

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
* between 0.5 and 1.4 V V_CE at every point of the V_CE table. The stacked unit halves the ratio.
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
* 30 fF at slow_hot, inside the 1.5 mA supply budget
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
* 762 and 495 ohm give 300 ohm a side, so 1.0 mA swings +-150 mV (27 C)
* The divider weights VCC by 0.42, not one half, because the stack voltage rises with its own
* current at high VCC. This holds V_LOCM near 2.60 V at 3.6 V and 125 C on every process corner.
xrtopp VCC LOBP GND rsil w=0.5u l=54.2u
xrtopn VCC LOBN GND rsil w=0.5u l=54.2u
xrbotp LOBP CMNODE GND rsil w=0.5u l=34.7u
xrbotn LOBN CMNODE GND rsil w=0.5u l=34.7u
xrcm CMNODE STACK GND rsil w=2u l=6.9u

* three-diode stack, two units a diode to halve the emitter resistance drop at 1.3 mA
xqstack0a STACK STACK STACK1 GND npn13G2 Nx=1
xqstack0b STACK STACK STACK1 GND npn13G2 Nx=1
xqstack1a STACK1 STACK1 STACK2 GND npn13G2 Nx=1
xqstack1b STACK1 STACK1 STACK2 GND npn13G2 Nx=1
xqstack2a STACK2 STACK2 GND GND npn13G2 Nx=1
xqstack2b STACK2 STACK2 GND GND npn13G2 Nx=1

.ends lo_buffer
