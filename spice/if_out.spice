.subckt if_out VCC CP CN IFP IFN IBIF GND

* loads
* r_cm takes both sides' 2 i_z at 0.09 V
* r_l = 273 ohm puts fast_cold's conversion gain 0.14 dB under the specification's 10 dB
* ceiling: r_l's own noise, referred to the input, falls as r_l rises
xrcm VCC TOP GND rsil w=4u l=38.2u
xrlp TOP CP GND rsil w=2u l=77.10u
xrln TOP CN GND rsil w=2u l=77.10u

* if filter
* 1.43 pF across the collectors and 0.23 pF from each to VCC put the differential pole near
* 190 MHz with 273 ohm sides. It sits that low for the followers: the 1.7 GHz sum products at
* the collectors drive the load capacitance, and their third-order product with the if lines
* in the followers held IIP3 into a 4 pF load near +3 dBm at fast_cold with the pole at 280 MHz.
xcif CP CN cap_cmim w=30.93u l=30.93u
xccmp CP VCC cap_cmim w=12.47u l=12.47u
xccmn CN VCC cap_cmim w=12.47u l=12.47u

* followers, four units each, so their base resistance noise stays well under r_l's
xqfpa VCC CP IFP GND npn13G2 Nx=1
xqfpb VCC CP IFP GND npn13G2 Nx=1
xqfpc VCC CP IFP GND npn13G2 Nx=1
xqfpd VCC CP IFP GND npn13G2 Nx=1
xqfna VCC CN IFN GND npn13G2 Nx=1
xqfnb VCC CN IFN GND npn13G2 Nx=1
xqfnc VCC CN IFN GND npn13G2 Nx=1
xqfnd VCC CN IFN GND npn13G2 Nx=1

* tied dummies at the follower row's ends
xqfd1 GND GND GND GND npn13G2 Nx=1
xqfd2 GND GND GND GND npn13G2 Nx=1

* sink reference, one 50 uA unit
xmref IBIF IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

* sinks, 28 units a side for 1.4 mA
* the current is set by intermodulation, not by the load: at 1 mA the followers' own
* distortion of the 1.7 GHz sum products held IIP3 to +5.4 dBm at fast_cold, and with the
* core redrawn (+11.4 dBm at CP-CN, slow_cold) 1.25 mA held the IF pins to +8.8 dBm there
* with 2 pF; 1.4 mA gives +9.3 dBm for 0.3 mA more supply
xmsp01 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp02 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp03 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp04 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp05 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp06 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp07 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp08 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp09 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp10 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp11 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp12 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp13 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp14 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp15 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp16 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp17 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp18 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp19 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp20 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp21 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp22 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp23 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp24 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp25 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp26 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp27 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsp28 IFP IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

xmsn01 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn02 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn03 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn04 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn05 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn06 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn07 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn08 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn09 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn10 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn11 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn12 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn13 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn14 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn15 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn16 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn17 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn18 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn19 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn20 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn21 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn22 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn23 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn24 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn25 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn26 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn27 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsn28 IFN IBIF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

* tied dummies at the sink row's ends
xmsd1 GND GND GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmsd2 GND GND GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

.ends if_out
