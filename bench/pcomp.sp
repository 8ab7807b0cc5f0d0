BERGA phase comparators in the drawn core
.include ../spice/berga_ring.sp
.include ../spice/berga_trim.sp
.include ../spice/berga_pcomp.sp
.include ../spice/berga_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2

* trim bits at the largest code
* The largest code gives the smallest N, so ring S's edges slip fastest through CLK and most state
* changes of Q fall on a clear edge, with D and DB settled and apart.
.param trim_code=31
.param b4={floor(trim_code/16)}
.param b3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param b2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param b1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param b0={trim_code - 2*floor(trim_code/2)}

* sweep timing
* Both rings run and CLK is ring R itself, so ring S's edges slip through every phase of CLK once
* a beat. The sweep holds several beats at every corner.
.param tend=760n

* supplies
* The comparators have a supply of their own, and the rings run from theirs as in measure mode.
vdd vdd 0 pwl(0 0 1n {vdd})
vcomp vcomp 0 pwl(0 0 1n {vdd})
vvdd_s vvdd_s 0 pwl(0 0 1n {vdd})
vvdd_r vvdd_r 0 pwl(0 0 1n {vdd})
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren_s en_src en_s 1k
ren_r en_src en_r 1k
roen_s vdd oen_s 1k
roen_r vdd oen_r 1k
rhold hold_s 0 1k
vt4 t4 0 pwl(0 0 1n {vdd*b4})
vt3 t3 0 pwl(0 0 1n {vdd*b3})
vt2 t2 0 pwl(0 0 1n {vdd*b2})
vt1 t1 0 pwl(0 0 1n {vdd*b1})
vt0 t0 0 pwl(0 0 1n {vdd*b0})

* release reset at 45 ns and assert it again after the sweep with CLK running
vrst_src rst_src 0 pwl(0 0 45n 0 45.1n {vdd} {tend} {vdd} {tend + 0.1n} 0)
xbuf_rst rstb rst_src vdd 0 sg13g2_buf_1

* clock the comparators from ring R
* a kit buffer stands in for the delay chain's output stage
xbuf_clk clk rout vdd 0 sg13g2_buf_1
xw_clk clk 0 cparasitic c=4f

xdut vcomp 0 vvdd_s vvdd_r en_s en_r oen_s oen_r t4 t3 t2 t1 t0 hold_s clk rstb rout q1 q2 0 berga_core
xbuf_q1 q1_buf q1 vdd 0 sg13g2_buf_1
xbuf_q2 q2_buf q2 vdd 0 sg13g2_buf_1

* copy the comparators' inputs
* Behavioural sources only watch the core's inner nets, under the names the figures use.
bd1 d1 0 v=v(xdut.out_s)
bdb1 db1 0 v=v(xdut.outb_s)
bd2 d2 0 v=v(xdut.outq_s)
bdb2 db2 0 v=v(xdut.outqb_s)

.options method=gear reltol=1e-4

.csparam tend_c={tend}

.control
echo "pcomp: running the sweep"
set wr_singlescale
set wr_vecnames
save v(clk) v(rstb) v(rout) v(d1) v(db1) v(q1) v(d2) v(db2) v(q2) i(vcomp)
let t_stop = tend_c + 40n
tran 5p $&t_stop 0 20p uic
wrdata pcomp.txt v(clk) v(rstb) v(rout) v(d1) v(db1) v(q1) v(d2) v(db2) v(q2) i(vcomp)
.endc
.end
