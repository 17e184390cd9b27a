.subckt quad IOP ION LOBP LOBN CP CN GND

* qm1: lobp, iop side to cp
* four units a device: the 3.5 mA class-AB peak at -6 dBm is 0.9 mA a unit, at the
* npn13G2 tables' f_T peak (260 GHz near 1.1 mA at 27 C), and the quiescent 80 uA a unit still
* switches within the lo edge
xqm1a CP LOBP IOP GND npn13G2 Nx=1
xqm1b CP LOBP IOP GND npn13G2 Nx=1
xqm1c CP LOBP IOP GND npn13G2 Nx=1
xqm1d CP LOBP IOP GND npn13G2 Nx=1

* qm2: lobn, iop side to cn
xqm2a CN LOBN IOP GND npn13G2 Nx=1
xqm2b CN LOBN IOP GND npn13G2 Nx=1
xqm2c CN LOBN IOP GND npn13G2 Nx=1
xqm2d CN LOBN IOP GND npn13G2 Nx=1

* qm3: lobn, ion side to cp (cross-coupled)
xqm3a CP LOBN ION GND npn13G2 Nx=1
xqm3b CP LOBN ION GND npn13G2 Nx=1
xqm3c CP LOBN ION GND npn13G2 Nx=1
xqm3d CP LOBN ION GND npn13G2 Nx=1

* qm4: lobp, ion side to cn
xqm4a CN LOBP ION GND npn13G2 Nx=1
xqm4b CN LOBP ION GND npn13G2 Nx=1
xqm4c CN LOBP ION GND npn13G2 Nx=1
xqm4d CN LOBP ION GND npn13G2 Nx=1

.ends quad
