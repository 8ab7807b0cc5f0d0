BERGA beat: whole macro and logic, DC stress then measure, two readings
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
.include beat_run.sp
.end
