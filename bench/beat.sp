BERGA beat: whole macro and logic, DC stress then measure, two readings
.include ../spice/berga_ring.sp
.include ../spice/berga_trim.sp
.include ../spice/berga_header.sp
.include ../spice/berga_lshift.sp
.include ../spice/berga_pcomp.sp
.include ../spice/berga_delay.sp
.include ../spice/berga_sense.sp
.include ../spice/berga_sense_n.sp
.include ../spice/berga_vddlow.sp
.include ../spice/berga_core.sp
.include ../spice/berga.sp
.include berga_logic_cosim.sp
.include berga_dut.sp
.include readings_stop.sp
.include trim_code.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vstress=1.5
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
.end
