.subckt rf_stage RFIN IOP ION IBRF GND

* tee pad
* r_z = r_p = 20 ohm: Gilbert, micromixer, Table I
xrz RFIN N GND rsil w=4u l=10.17u

* q1 common base, ten units each with its own r_p leg
* ten units keep r_B at 10.8 ohm a device; at 65 uA a unit the npn13G2 tables give
* f_T near 64 GHz and g_m/I_C of 35 /V at 27 C, so 900 MHz is 1.4 % of f_T
* 171.5 ohm a unit, so ten in parallel give r_p = 17.15 ohm, and with the
* units' own r_E of 2.85 ohm the leg is the 20 ohm of Table I
xq1a IOP IBRF E1A GND npn13G2 Nx=1
xq1b IOP IBRF E1B GND npn13G2 Nx=1
xq1c IOP IBRF E1C GND npn13G2 Nx=1
xq1d IOP IBRF E1D GND npn13G2 Nx=1
xq1e IOP IBRF E1E GND npn13G2 Nx=1
xq1f IOP IBRF E1F GND npn13G2 Nx=1
xq1g IOP IBRF E1G GND npn13G2 Nx=1
xq1h IOP IBRF E1H GND npn13G2 Nx=1
xq1i IOP IBRF E1I GND npn13G2 Nx=1
xq1j IOP IBRF E1J GND npn13G2 Nx=1
xrp1a E1A N GND rsil w=1u l=23.45u
xrp1b E1B N GND rsil w=1u l=23.45u
xrp1c E1C N GND rsil w=1u l=23.45u
xrp1d E1D N GND rsil w=1u l=23.45u
xrp1e E1E N GND rsil w=1u l=23.45u
xrp1f E1F N GND rsil w=1u l=23.45u
xrp1g E1G N GND rsil w=1u l=23.45u
xrp1h E1H N GND rsil w=1u l=23.45u
xrp1i E1I N GND rsil w=1u l=23.45u
xrp1j E1J N GND rsil w=1u l=23.45u

* q2 diode, same ten legs
xq2a N N E2A GND npn13G2 Nx=1
xq2b N N E2B GND npn13G2 Nx=1
xq2c N N E2C GND npn13G2 Nx=1
xq2d N N E2D GND npn13G2 Nx=1
xq2e N N E2E GND npn13G2 Nx=1
xq2f N N E2F GND npn13G2 Nx=1
xq2g N N E2G GND npn13G2 Nx=1
xq2h N N E2H GND npn13G2 Nx=1
xq2i N N E2I GND npn13G2 Nx=1
xq2j N N E2J GND npn13G2 Nx=1
xrp2a E2A GND GND rsil w=1u l=23.45u
xrp2b E2B GND GND rsil w=1u l=23.45u
xrp2c E2C GND GND rsil w=1u l=23.45u
xrp2d E2D GND GND rsil w=1u l=23.45u
xrp2e E2E GND GND rsil w=1u l=23.45u
xrp2f E2F GND GND rsil w=1u l=23.45u
xrp2g E2G GND GND rsil w=1u l=23.45u
xrp2h E2H GND GND rsil w=1u l=23.45u
xrp2i E2I GND GND rsil w=1u l=23.45u
xrp2j E2J GND GND rsil w=1u l=23.45u

* q3 mirror output, matched to q2
xq3a C3 N E3A GND npn13G2 Nx=1
xq3b C3 N E3B GND npn13G2 Nx=1
xq3c C3 N E3C GND npn13G2 Nx=1
xq3d C3 N E3D GND npn13G2 Nx=1
xq3e C3 N E3E GND npn13G2 Nx=1
xq3f C3 N E3F GND npn13G2 Nx=1
xq3g C3 N E3G GND npn13G2 Nx=1
xq3h C3 N E3H GND npn13G2 Nx=1
xq3i C3 N E3I GND npn13G2 Nx=1
xq3j C3 N E3J GND npn13G2 Nx=1
xrp3a E3A GND GND rsil w=1u l=23.45u
xrp3b E3B GND GND rsil w=1u l=23.45u
xrp3c E3C GND GND rsil w=1u l=23.45u
xrp3d E3D GND GND rsil w=1u l=23.45u
xrp3e E3E GND GND rsil w=1u l=23.45u
xrp3f E3F GND GND rsil w=1u l=23.45u
xrp3g E3G GND GND rsil w=1u l=23.45u
xrp3h E3H GND GND rsil w=1u l=23.45u
xrp3i E3I GND GND rsil w=1u l=23.45u
xrp3j E3J GND GND rsil w=1u l=23.45u

* q4 cascode on q1's base line, so q1 and q4 take equal v_ce
xq4a ION IBRF C3 GND npn13G2 Nx=1
xq4b ION IBRF C3 GND npn13G2 Nx=1
xq4c ION IBRF C3 GND npn13G2 Nx=1
xq4d ION IBRF C3 GND npn13G2 Nx=1
xq4e ION IBRF C3 GND npn13G2 Nx=1
xq4f ION IBRF C3 GND npn13G2 Nx=1
xq4g ION IBRF C3 GND npn13G2 Nx=1
xq4h ION IBRF C3 GND npn13G2 Nx=1
xq4i ION IBRF C3 GND npn13G2 Nx=1
xq4j ION IBRF C3 GND npn13G2 Nx=1

* bias branch at 1/m area, m = 10: one unit with one leg, fed i_z/m from ibrf
xqz1 IBRF IBRF EZ1 GND npn13G2 Nx=1
xrz1 EZ1 B GND rsil w=1u l=23.45u
xqz2 B B EZ2 GND npn13G2 Nx=1
xrz2 EZ2 GND GND rsil w=1u l=23.45u

* decoupling
* 30 pF holds the base line to 53 ohm at 100 MHz, under a twentieth of the
* bias branch's own impedance, so its noise stays off q1's base in amplifier mode.
* Both capacitors are split into units under the rules' 75 um square MIM limit.
xcbla IBRF GND cap_cmim w=70.5u l=70.5u
xcblb IBRF GND cap_cmim w=70.5u l=70.5u
xcblc IBRF GND cap_cmim w=70.5u l=70.5u
xcbld IBRF GND cap_cmim w=70.5u l=70.5u
xcba B GND cap_cmim w=58u l=58u
xcbb B GND cap_cmim w=58u l=58u

.ends rf_stage
