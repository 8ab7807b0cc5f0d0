BERGA ring frequency
.include ../spice/berga_ring.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
vdd vdd 0 {vdd}
ren vdd en 1k
xring vdd 0 en vdd out outb outq outqb tap berga_ring
cl1 out 0 5f
cl2 outb 0 5f
cl3 outq 0 5f
cl4 outqb 0 5f
.ic v(xring.n0)=0
.options method=gear reltol=1e-4
.tran 10p 200n 0 20p
.meas tran t1 when v(out)='vdd/2' rise=4
.meas tran t2 when v(out)='vdd/2' rise=12
.meas tran f_mhz param='8/(t2-t1)/1e6'
.meas tran i_avg avg i(vdd) from=40n to=110n
.meas tran i_ua param='-1e6*i_avg'
.end
