single-tone record in the bench's wrdata format, written by "ngspice -b single_tone.sp" in this folder
* -30 dBm available at 900 MHz into 50 ohm, an ideal multiplier with LO 800 MHz, IF gain 2 (6.02 dB)
vsrc src 0 sin(0 20m 900meg)
rsrc src rfin 50
rterm rfin 0 50
blo lo 0 v=cos(2*pi*800e6*time)
bif ifp ifn v=2*v(rfin)*2*v(lo)
rifp ifp 0 1k
rifn ifn 0 1k
vcc vcc 0 dc 3
rcc vcc 0 1.5k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 80p 20n 9.9n 80p
let v_if = v(ifp) - v(ifn)
let v_rf = v(rfin)
let i_vcc = -i(vcc)
wrdata single_tone.dat v_if v_rf i_vcc
.endc
.end
