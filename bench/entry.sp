BERGA entry: N_ideal entered from off, from AC stress, and from DC stress at the other stress rail
.include ../spice/berga_ring.sp
.include ../spice/berga_trim.sp
.include ../spice/berga_header.sp
.include ../spice/berga_lshift.sp
.include ../spice/berga_pcomp.sp
.include ../spice/berga_delay.sp
.include ../spice/berga_sense.sp
.include ../spice/berga_sense_n.sp
.include ../spice/berga_sense_vstr.sp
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
* Measure from off at 5 ns, AC stress at 480 ns, measure from AC stress at 580 ns, DC stress at 1055 ns
* with VSTR moved to the other end of its range, and measure again at 1180 ns. AC moves only in
* measure mode, where the logic ignores it. Each measurement holds 355 ns after its 110 ns of
* settling, over one beat at every corner (about 306 ns at slow_cold).
.param t_en=5n t_meas=5n t_exit=480n t_meas2=580n t_exit2=1055n t_meas3=1180n
.param t_ac=475n t_dc=830n t_vstr=1080n vstress_next={2.7-vstress}

.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(meas) v(ac) v(xdut.xmacro.out_r) v(xdut.xmacro.xcore.out_s) v(vstr)
save v(xdut.ring_oen) v(xdut.xmacro.hold_s) v(xdut.xmacro.xcore.tap_s)
tran 20p 1655n 0 50p uic
wrdata entry.txt v(meas) v(ac) v(xdut.xmacro.out_r) v(xdut.xmacro.xcore.out_s) v(vstr) v(xdut.ring_oen) v(xdut.xmacro.hold_s) v(xdut.xmacro.xcore.tap_s)
.endc
.end
