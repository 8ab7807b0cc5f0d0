BERGA standby: DC stress and off mode, logic as kit standard cells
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
.include ../build/logic/berga_logic_gates.sp
.include berga_dut.sp
.include trim_code.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vstress=1.5

* trim code bits
.param tb4={floor(trim_code/16)} tb3={floor(trim_code/8)-2*floor(trim_code/16)}
.param tb2={floor(trim_code/4)-2*floor(trim_code/8)} tb1={floor(trim_code/2)-2*floor(trim_code/4)}
.param tb0={trim_code-2*floor(trim_code/2)}

* supplies
* the run powers up from 0 V, because a stopped ring and the logic's latches have no
* operating point that ngspice finds at every corner
vvdd vdd_src 0 pwl(0 0 2n {vdd})
rvdd vdd_src vdd 0.5
vvstr vstr_src 0 pwl(0 0 2n {vstress})
rvstr vstr_src vstr 0.5

* decouple the rails at the pins
* Each rail carries 100 pF, as it would on a chip. Fed through 0.5 Ohm alone, with VDD = VSTR = 1.2 V
* and -40 C the run stopped with 'timestep too small' on VDD at about 0.7 V of the ramp, where the
* logic and the sense cells resolve from about half of VDD. 50 ps of RC keeps the 2 ns ramp.
cdec_vdd vdd 0 100p
cdec_vstr vstr 0 100p

* controller
* DC stress from 5 ns, off from 4 us
* reset pulses low once the supplies are up, so the logic sees its falling edge
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
vmode_en en_src 0 pwl(0 0 5n 0 5.1n {vdd} 4u {vdd} 4.0001u 0)
rrst rst_src rst_n 1k
ren en_src en 1k
rmeas meas 0 1k
rac ac 0 1k
vtrim4 trim4_src 0 {tb4*vdd}
vtrim3 trim3_src 0 {tb3*vdd}
vtrim2 trim2_src 0 {tb2*vdd}
vtrim1 trim1_src 0 {tb1*vdd}
vtrim0 trim0_src 0 {tb0*vdd}
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* macro
xdut vdd vstr 0 en meas ac rst_n trim4 trim3 trim2 trim1 trim0
+ n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 n_valid n_ovf n_done detect berga_dut
cn_valid n_valid 0 10f
cn_ovf n_ovf 0 10f
cn0 n0 0 10f

* reltol 1e-4, because at 1e-3 the logic with the MEAS lock stopped with 'timestep too small' on VDD
* at 1.6 ns, inside the supplies' ramp, at tt and 27 C
.options method=gear reltol=1e-4
.tran 10n 8u 0 10n uic
* settled after 3 us of each mode
.meas tran i_dd_stress avg i(vvdd) from=3u to=4u
.meas tran i_str_stress avg i(vvstr) from=3u to=4u
.meas tran i_dd_off avg i(vvdd) from=7u to=8u
.meas tran i_str_off avg i(vvstr) from=7u to=8u
.meas tran vvdd_s_stress avg v(xdut.xmacro.vvdd_s) from=3u to=4u
* current pushed back into either rail counts as drawn, so the figure never gains from a path between them
.meas tran i_standby_na param='(abs(i_dd_stress)+abs(i_str_stress))*1e9'
.meas tran i_vstr_standby_na param='-i_str_stress*1e9'
.meas tran i_off_na param='(abs(i_dd_off)+abs(i_str_off))*1e9'
.end
