klomixcore if follower stability, amplifier mode
.include $ROOT/spice/rf_stage.spice
.include $ROOT/spice/quad.spice
.include $ROOT/spice/if_out.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/lo_buffer.spice
.include $ROOT/spice/klomixcore.spice

vcc vcc 0 {vdd}
ven en 0 1.2
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* quad held in one state
vhold lop lon dc 0.4

* rf port terminated
rsrc rfin_src 0 50
cblock rfin_src rfin 100p

* if load, with a 1 A test current across it
rload ifp ifn 2k
cload ifp ifn 2p
itest ifn ifp dc 0 ac 1

* common-mode probe: 1 pF from each pin to ground and equal currents into both pins. The
* capacitors stay at 0 F and the sources at no AC current through the differential run, so
* that run sees the load above and nothing else.
ccmp ifp 0 0
ccmn ifn 0 0
icmp 0 ifp dc 0 ac 0
icmn 0 ifn dc 0 ac 0

* rshunt: the drawn rf_stage's tied dummy HBTs, every terminal on GND, left the operating
* point singular at fast_hot and 125 C
.options rshunt=1e10
.control
set num_threads=1
op
let lob_hold_v = v(xdut.lobp) - v(xdut.lobn)
echo "lob_hold_v = $&lob_hold_v"

ac dec 40 100meg 20g
let zout = mag(v(ifp) - v(ifn))
let zmax = vecmax(zout)
let peaking_db = db(zmax/zout[0])
let zout_100mhz_ohm = zout[0]
echo "zout_100mhz_ohm = $&zout_100mhz_ohm"
echo "peaking_db = $&peaking_db"

* common mode: a pin's voltage for 1 A into each pin
alter ccmp 1p
alter ccmn 1p
alter @itest[acmag]=0
alter @icmp[acmag]=1
alter @icmn[acmag]=1
ac dec 40 100meg 20g
let zcm = mag((v(ifp) + v(ifn))/2)
let zcm_max = vecmax(zcm)
let cm_peaking_db = db(zcm_max/zcm[0])
let zcm_100mhz_ohm = zcm[0]
echo "zcm_100mhz_ohm = $&zcm_100mhz_ohm"
echo "cm_peaking_db = $&cm_peaking_db"
.endc
.end
