BERGA entry: N_ideal entered from off, from DC stress, and at the other stress rail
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

.include beat_stimulus.sp

* sequence the modes
* Measure from off at 5 ns, DC stress at 340 ns, measure from DC stress at 440 ns, DC stress at 775 ns
* with VSTR moved to the other end of its range, and measure again at 900 ns.
.param t_en=5n t_meas=5n t_exit=340n t_meas2=440n t_exit2=775n t_meas3=900n
.param t_vstr=800n vstress_next={2.7-vstress}

.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(meas) v(xdut.xmacro.out_r) v(xdut.xmacro.xcore.out_s) v(vstr)
tran 20p 1230n 0 50p uic
wrdata entry.txt v(meas) v(xdut.xmacro.out_r) v(xdut.xmacro.xcore.out_s) v(vstr)
.endc
.end
