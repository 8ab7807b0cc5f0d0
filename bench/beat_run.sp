* BERGA beat run: DC stress, then measure mode until two readings are stored
.param t_en=5n t_meas=60n

.include beat_stimulus.sp

.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(meas) v(en) v(detect) v(n_valid) v(n11) v(n10) v(n9) v(n8) v(n7) v(n6) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)
+ v(xdut.xmacro.out_r) v(xdut.xmacro.xcore.out_s) v(xdut.xmacro.vvdd_s) v(xdut.xmacro.vvdd_r) i(vvdd) i(vvstr) v(done2)
stop when v(done2) > 0.5
tran 20p 4u 0 50p uic
wrdata beat.txt v(meas) v(en) v(detect) v(n_valid) v(n11) v(n10) v(n9) v(n8) v(n7) v(n6) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)
+ v(xdut.xmacro.out_r) v(xdut.xmacro.xcore.out_s) v(xdut.xmacro.vvdd_s) v(xdut.xmacro.vvdd_r) i(vvdd) i(vvstr)
.endc
