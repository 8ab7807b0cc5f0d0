* BERGA beat run: DC stress, then measure mode until two readings are stored
.param t_en=5n t_meas=60n

.include beat_stimulus.sp

* leave and enter again after a MEAS gap
* With meas_gap above 0, MEAS falls 250 ns after it rises, while ring S runs and before any reading,
* and rises again meas_gap later, so the readings are those of the second entry. The times refer to
* meas_gap ahead of its default, so that a later meas_gap, as from signoff sim --at, takes effect.
.param t_exit={meas_gap > 0 ? t_meas + 250n : 1} t_meas2={meas_gap > 0 ? t_meas + 250n + meas_gap : 2}
.param meas_gap=0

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
