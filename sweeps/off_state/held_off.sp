klomixcore held off for 20 ms after a 10 us supply ramp, en at 0 V throughout
.include $ROOT/spice/rf_stage.spice
.include $ROOT/spice/quad.spice
.include $ROOT/spice/if_out.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/lo_buffer.spice
.include $ROOT/spice/klomixcore.spice

vcc vcc 0 dc 0 pwl(0 0 10u {vdd})
ven en_src 0 dc 0
ren en_src en 1k
xdut vcc 0 en rfin lop lon ifp ifn klomixcore

* lo pins ac-coupled from 50 ohm sources at 0 V
rlop lop_c 0 50
rlon lon_c 0 50
xclop lop_c lop cap_cmim w=36.5u l=36.5u
xclon lon_c lon cap_cmim w=36.5u l=36.5u

* rf port behind the measurement's bias tee
rsrc rfin_src 0 50
cblock rfin_src rfin 100p

* if load
rload ifp ifn 2k
cload ifp ifn 2p

* trtol as in benches/powerdown.sp
.options method=gear reltol=1e-4 trtol=0.5 rshunt=1e10

.control
set num_threads=1
save i(vcc) v(xdut.ibrf)
tran 100n 20m 0 10u
let idd_ua = -1e6*i(vcc)
meas tran idd_1ms_ua find idd_ua at=1m
meas tran idd_5ms_ua find idd_ua at=5m
meas tran idd_10ms_ua find idd_ua at=10m
meas tran idd_20ms_ua find idd_ua at=20m
meas tran idd_peak_ua max idd_ua from=100u to=20m
meas tran latch_s when idd_ua=10 rise=1
meas tran ibrf_1ms_v find v(xdut.ibrf) at=1m
meas tran ibrf_5ms_v find v(xdut.ibrf) at=5m
meas tran ibrf_10ms_v find v(xdut.ibrf) at=10m
meas tran ibrf_20ms_v find v(xdut.ibrf) at=20m
.endc
.end
