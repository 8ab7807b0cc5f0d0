BERGA phase comparator
.include ../spice/berga_ring.sp
.include ../spice/berga_pcomp.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vstress=1.5

* set sweep timing
* D edges come every tclk + tstep, so each cycle moves them tstep later against CLK
.param tclk=7.84n tstep=10p ncycle=160
.param tedge=100p tlag=0.26n
.param tclk0=50n tphase0=-0.7n
.param thalf={tclk + tstep}
.param tend={tclk0 + (ncycle + 1)*tclk}

* power each comparator alone
vdd vdd 0 {vdd}
vcomp1 vcomp1 0 {vdd}
vcomp2 vcomp2 0 {vdd}
vring vring 0 {vdd}

* release reset at 45 ns and assert it again after the sweep with CLK running
vrst_src rst_src 0 pwl(0 0 45n 0 45.1n {vdd} {tend} {vdd} {tend + 0.1n} 0)
xbuf_rst rstb rst_src vdd 0 sg13g2_buf_1

* drive the clock
vclk_src clk_src 0 pulse(0 {vdd} {tclk0} 50p 50p {tclk/2 - 50p} {tclk})
xbuf_clk clk clk_src vdd 0 sg13g2_buf_1
xw_clk clk 0 cparasitic c=4f

* drive D and DB
* a 2 kOhm source with 100 ps ramps stands in for a ring output driver
* DB is the complement of D one ring stage late, and pair 2 is pair 1 inverted
vd1 d1_src 0 pulse(0 {vdd} {tclk0 + tphase0} {tedge} {tedge} {thalf - tedge} {2*thalf})
vdb1 db1_src 0 pulse({vdd} 0 {tclk0 + tphase0 + tlag} {tedge} {tedge} {thalf - tedge} {2*thalf})
vd2 d2_src 0 pulse({vdd} 0 {tclk0 + tphase0} {tedge} {tedge} {thalf - tedge} {2*thalf})
vdb2 db2_src 0 pulse(0 {vdd} {tclk0 + tphase0 + tlag} {tedge} {tedge} {thalf - tedge} {2*thalf})
rd1 d1_src d1 2k
rdb1 db1_src db1 2k
rd2 d2_src d2 2k
rdb2 db2_src db2 2k
xw_d1 d1 0 cparasitic c=6f
xw_db1 db1 0 cparasitic c=6f
xw_d2 d2 0 cparasitic c=6f
xw_db2 db2 0 cparasitic c=6f

* place two comparators on one clock
xdut1 vcomp1 0 clk rstb d1 db1 q1 berga_pcomp
xdut2 vcomp2 0 clk rstb d2 db2 q2 berga_pcomp
xbuf_q1 q1_buf q1 vdd 0 sg13g2_buf_1
xbuf_q2 q2_buf q2 vdd 0 sg13g2_buf_1

* run a reference ring for T_ref
* it is stopped at 150 ns to save run time
vring_src ring_src 0 pwl(0 0 1n 0 1.1n {vdd} 150n {vdd} 150.1n 0)
xbuf_ring ring_en ring_src vdd 0 sg13g2_buf_1
xring vring 0 ring_en vring rout routb routq routqb rtap berga_ring
xw_rout rout 0 cparasitic c=6f
xw_routb routb 0 cparasitic c=8f
xw_routq routq 0 cparasitic c=8f
xw_routqb routqb 0 cparasitic c=8f

* help the operating point
* a stopped ring has no operating point at slow_cold without this hint
.nodeset v(xring.n0)={vdd}

.options method=gear reltol=1e-4

.csparam tend_c={tend}

.control
echo "pcomp: running the sweep"
set wr_singlescale
set wr_vecnames
save v(clk) v(rstb) v(rout) v(d1) v(db1) v(q1) v(d2) v(db2) v(q2) i(vcomp1) i(vcomp2)
let t_stop = tend_c + 40n
tran 5p $&t_stop 0 20p
wrdata pcomp.txt v(clk) v(rstb) v(rout) v(d1) v(db1) v(q1) v(d2) v(db2) v(q2) i(vcomp1) i(vcomp2)
.endc
.end
