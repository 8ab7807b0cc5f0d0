* BERGA core ring pair with the code held
.param vdd=1.2

* set trim bits from the typical code
.param b4={floor(trim_code/16)}
.param b3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param b2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param b1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param b0={trim_code - 2*floor(trim_code/2)}

* power both rings from VDD, as in measure mode
* The supplies ramp up from 0 V and the run starts from rest, because the extracted core has no
* operating point at slow_cold.
vdd vdd 0 pwl(0 0 1n {vdd})
vvdd_s vvdd_s 0 pwl(0 0 1n {vdd})
vvdd_r vvdd_r 0 pwl(0 0 1n {vdd})

* enable the rings at 5 ns through a 1 kOhm source
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren_s en_src en_s 1k
ren_r en_src en_r 1k
roen_s vdd oen_s 1k
roen_r vdd oen_r 1k

* hold the comparators in reset with the clock low
rclkd clkd 0 1k
rrstb rstb 0 1k

* drive the trim code
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k
vt4 t4_src 0 pwl(0 0 1n {vdd*b4})
vt3 t3_src 0 pwl(0 0 1n {vdd*b3})
vt2 t2_src 0 pwl(0 0 1n {vdd*b2})
vt1 t1_src 0 pwl(0 0 1n {vdd*b1})
vt0 t0_src 0 pwl(0 0 1n {vdd*b0})

* load OUT_R with about the delay chain's input
cout_r out_r 0 5f

* hold bank S at code 0, as in measure mode
rhold hold_s 0 1k

xdut vdd 0 vvdd_s vvdd_r en_s en_r oen_s oen_r t4 t3 t2 t1 t0 hold_s clkd rstb out_r pc_i pc_q 0 berga_core

.options method=gear reltol=1e-4

.control
set num_threads=1
echo "core: running both rings for 300 ns with the typical trim code"
set wr_singlescale
set wr_vecnames
save v(out_r) v(xdut.out_s)
tran 5p 300n 0 20p uic
wrdata core.txt v(out_r) v(xdut.out_s)
.endc
.end
