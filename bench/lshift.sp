BERGA level shifter
.include ../spice/berga_lshift.sp
.include ../spice/berga_vddlow.sp
.include ../spice/berga_header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vstress=1.5
.param edge=0.1n

* supplies
* VSTR comes up first, as the datasheet requires, and every node starts at 0 V.
vvdd vdd_src 0 pwl(0 0 40n 0 60n {vdd})
rvdd vdd_src vdd 0.5
vvstr vstr_src 0 pwl(0 0 20n {vstress})
rvstr vstr_src vstr 0.5

* drive the input
vin_source request_src 0 pwl(0 0 100n 0 '100n+edge' {vdd} 200n {vdd} '200n+edge' 0)
rin request_src request 1k
xdriver in request vdd 0 sg13g2_buf_1

* clear the shifters without VDD
xvddlow vdd vstr 0 vddlow berga_vddlow

* meter the header gate shifter
vmeter_vstr vstr vstr_shifter 0
vmeter_vdd vdd vdd_shifter 0
xdut vdd_shifter vstr_shifter vstr_shifter 0 vddlow in out outb berga_lshift

* ring enable shifter
* Its output stage is on the header's VVDD, which the header gate shifter switches to VDD.
xdut_en vdd vstr vvdd 0 vddlow in en en_b berga_lshift

* load the outputs
* OUTB drives the VDD switch, the largest gate, and the clamp of the same header, so VVDD never floats.
* OUT is left open as in the macro. EN drives a ring's NAND enable and its wire.
xheader vdd vstr vstr 0 vvdd vstr outb outb berga_header
xw_outb outb 0 cparasitic c=8f
xw_out out 0 cparasitic c=2f
xw_en en 0 cparasitic c=10f
xw_vddlow vddlow 0 cparasitic c=20f

.options method=gear reltol=1e-4
.save v(in) v(out) v(outb) v(en) v(vvdd) v(vstr) i(vmeter_vstr) i(vmeter_vdd)
.tran 20p 300n 0 100p uic

* measure the delays
.meas tran t_out_rise trig v(in) val='vdd/2' rise=1 td=90n targ v(out) val='vstress/2' rise=1 td=90n
.meas tran t_outb_fall trig v(in) val='vdd/2' rise=1 td=90n targ v(outb) val='vstress/2' fall=1 td=90n
.meas tran t_out_fall trig v(in) val='vdd/2' fall=1 td=190n targ v(out) val='vstress/2' fall=1 td=190n
.meas tran t_outb_rise trig v(in) val='vdd/2' fall=1 td=190n targ v(outb) val='vstress/2' rise=1 td=190n
.meas tran t_en_rise trig v(in) val='vdd/2' rise=1 td=90n targ v(en) val='vdd/2' rise=1 td=90n
.meas tran t_en_fall trig v(in) val='vdd/2' fall=1 td=190n targ v(en) val='vdd/2' fall=1 td=190n
.meas tran t_shift_ns param='1e9*max(max(t_out_rise,t_outb_fall),max(t_out_fall,t_outb_rise))'
.meas tran t_enable_ns param='1e9*max(t_en_rise,t_en_fall)'

* count the outputs that miss their rails
* Each output is read against its own rail, VSTR for the header gates and VVDD for EN, and misses it
* when it settles more than 5 % of that rail away.
.meas tran vstr_level avg v(vstr) from=180n to=199n
.meas tran out_high avg v(out) from=180n to=199n
.meas tran outb_low avg v(outb) from=180n to=199n
.meas tran out_low avg v(out) from=280n to=299n
.meas tran outb_high avg v(outb) from=280n to=299n
.meas tran en_high avg v(en) from=180n to=199n
.meas tran vvdd_high avg v(vvdd) from=180n to=199n
.meas tran en_low avg v(en) from=280n to=299n
.meas tran rail_misses param='(out_high<0.95*vstr_level)+(outb_high<0.95*vstr_level)+(out_low>0.05*vstr_level)+(outb_low>0.05*vstr_level)+(en_high<0.95*vvdd_high)+(en_low>0.05*vvdd_high)'

* measure the static current
.meas tran i_vstr_high avg i(vmeter_vstr) from=180n to=199n
.meas tran i_vdd_high avg i(vmeter_vdd) from=180n to=199n
.meas tran i_vstr_low avg i(vmeter_vstr) from=280n to=299n
.meas tran i_vdd_low avg i(vmeter_vdd) from=280n to=299n
.meas tran i_static_na param='1e9*max(i_vstr_low+i_vdd_low,i_vstr_high+i_vdd_high)'
.end
