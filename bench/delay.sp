BERGA delay chain
.include ../spice/berga_ring.sp
.include ../spice/berga_trim.sp
.include ../spice/berga_pcomp.sp
.include ../spice/berga_core.sp
.include ../spice/berga_delay.sp
.include trim_code.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vstress=1.5 off_run=0

* trim bits from the typical code
.param b4={floor(trim_code/16)}
.param b3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param b2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param b1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param b0={trim_code - 2*floor(trim_code/2)}

* power the chain alone
* Every supply ramps from 0 V and the run starts from rest, because a stopped ring has no
* operating point at slow_cold.
vdd vdd 0 pwl(0 0 1n {vdd})
vchain vchain 0 pwl(0 0 1n {vdd})
vt4 t4 0 pwl(0 0 1n {vdd*b4})
vt3 t3 0 pwl(0 0 1n {vdd*b3})
vt2 t2 0 pwl(0 0 1n {vdd*b2})
vt1 t1 0 pwl(0 0 1n {vdd*b1})
vt0 t0 0 pwl(0 0 1n {vdd*b0})

* sequence EN and the ring
* the ring stops at least 10 ns before EN falls, so every IN rise of the first run has its CLK rise
* the second run checks OUT with EN low
* the off run holds EN and the ring low from power-up
.param en_level={1 - off_run}
ven_src en_src 0 pwl(0 0 2n 0 2.1n {vdd*en_level} 190n {vdd*en_level} 190.1n 0)
vrun_src run_src 0 pwl(0 0 60n 0 60.1n {vdd*en_level} 170n {vdd*en_level} 170.1n 0 200n 0 200.1n {vdd*en_level} 230n {vdd*en_level} 230.1n 0)
xbuf_en en en_src vdd 0 sg13g2_buf_1
xbuf_run run run_src vdd 0 sg13g2_buf_1

* stop the first run on an OUTB fall
* A stop while the enable NAND's output is low cuts its low phase short, and the chain can swallow
* the short IN pulse that comes out. The ring is held on until OUTB falls, three stages after that output rises.
xinv_outb outb_n xcore.outb_r vdd 0 sg13g2_inv_1
xhold hold hold_n outb_n run en vdd 0 sg13g2_dfrbp_1
xor_ring ring_en run hold vdd 0 sg13g2_or2_1

* drive IN from ring R of the core
* Ring S stands still with its enable low, so comparator I sees D high and DB low as in a reset
* measurement, and the comparators load CLK as they do in the macro. Ring R's supply is VDD
* throughout, so its outputs are never left floating and CLOSE_R stays at VSS.
xcore vdd 0 vdd vdd 0 ring_en vdd vdd t4 t3 t2 t1 t0 0 clk en in pc_i pc_q 0 berga_core

* place the chain
xdut vchain 0 en in clk berga_delay
xw_clk clk 0 cparasitic c=4f
xbuf_i pc_i_buf pc_i vdd 0 sg13g2_buf_1
xbuf_q pc_q_buf pc_q vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
echo "delay: running EN on, ring on and off, EN off, ring on and off"
set wr_singlescale
set wr_vecnames
save v(en) v(ring_en) v(in) v(clk) i(vchain)
tran 5p 270n 0 20p uic
wrdata delay.txt v(en) v(ring_en) v(in) v(clk) i(vchain)

* settle the chain off
* The stacked nodes of an off chain charge by leakage alone and take microseconds, so the off
* current comes from a run of its own with a long step.
echo "delay: running EN low from power-up for the off current"
alterparam off_run=1
reset
save v(en) i(vchain)
tran 10n 4u 0 10n uic
wrdata delay_off.txt v(en) i(vchain)
.endc
.end
