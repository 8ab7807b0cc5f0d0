BERGA ring frequency in the drawn core
.include ../spice/berga_ring.sp
.include ../spice/berga_trim.sp
.include ../spice/berga_pcomp.sp
.include ../spice/berga_core.sp
.include trim_code.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2

* trim bits from the typical code
.param b4={floor(trim_code/16)}
.param b3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param b2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param b1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param b0={trim_code - 2*floor(trim_code/2)}

* supplies
* Ring R runs alone from its own source, with its bank at the typical code, and ring S is held
* stopped, so the current is one ring's with its taps, drivers and the comparator inputs it drives.
vdd vdd 0 pwl(0 0 1n {vdd})
vvdd_r vvdd_r 0 pwl(0 0 1n {vdd})
vvdd_s vvdd_s 0 pwl(0 0 1n {vdd})
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren_r en_src en_r 1k
roen_r vdd oen_r 1k
ren_s en_s 0 1k
roen_s vdd oen_s 1k
rclkd clkd 0 1k
rrstb rstb 0 1k
rhold hold_s 0 1k
vt4 t4 0 pwl(0 0 1n {vdd*b4})
vt3 t3 0 pwl(0 0 1n {vdd*b3})
vt2 t2 0 pwl(0 0 1n {vdd*b2})
vt1 t1 0 pwl(0 0 1n {vdd*b1})
vt0 t0 0 pwl(0 0 1n {vdd*b0})

* load OUT_R with about the delay chain's input
cout_r out_r 0 5f

xdut vdd 0 vvdd_s vvdd_r en_s en_r oen_s oen_r t4 t3 t2 t1 t0 hold_s clkd rstb out_r pc_i pc_q 0 berga_core

.options method=gear reltol=1e-4
.tran 10p 200n 0 20p uic
.meas tran t1 when v(out_r)='vdd/2' rise=4
.meas tran t2 when v(out_r)='vdd/2' rise=12
.meas tran f_mhz param='8/(t2-t1)/1e6'
.meas tran i_avg avg i(vvdd_r) from=40n to=110n
.meas tran i_ua param='-1e6*i_avg'
.end
