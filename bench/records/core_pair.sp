* BERGA core ring pair against trim code

* power both rings from VDD, as in measure mode
* The supplies ramp up from 0 V and every run starts from rest, because the extracted core has no
* operating point at slow_cold.
vvdd vdd 0 pwl(0 0 1n {vdd})
vvdd_s vvdd_s 0 pwl(0 0 1n {vdd})
vvdd_r vvdd_r 0 pwl(0 0 1n {vdd})

* enable ring S with run_s=1 and ring R with run_r=1 at 2 ns
* A frequency against code runs each ring alone, because the extracted rings pull each other when
* both run. A whole-beat reading runs both.
.param run_s=1 run_r=0
ven_s en_s_src 0 pwl(0 0 2n 0 2.1n {vdd*run_s})
ven_r en_r_src 0 pwl(0 0 2n 0 2.1n {vdd*run_r})
ren_s en_s_src en_s 1k
ren_r en_r_src en_r 1k
roen_s vdd oen_s 1k
roen_r vdd oen_r 1k

* hold the comparators in reset with the clock low
rclkd clkd 0 1k
rrstb rstb 0 1k

* trim code of ring R
.param code=0
vtrim4 trim4 0 {vdd*floor(code/16)}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
rtrim4 trim4 t4 1k
rtrim3 trim3 t3 1k
rtrim2 trim2 t2 1k
rtrim1 trim1 t1 1k
rtrim0 trim0 t0 1k

* hold bank S at code 0, as in measure mode
rhold hold_s 0 1k

* load OUT_R with about the delay chain's input
cout_r out_r 0 5f

xdut vdd 0 vvdd_s vvdd_r en_s en_r oen_s oen_r t4 t3 t2 t1 t0 hold_s clkd rstb out_r pc_i pc_q 0 berga_core
