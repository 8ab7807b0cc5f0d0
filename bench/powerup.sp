BERGA power-up with VSTR ahead of VDD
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
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vstress=1.5

* supplies
* VSTR ramps at once and VDD stays at 0 V for 1 us, from 0 V on every node.
vvdd vdd_src 0 pwl(0 0 1000n 0 1020n {vdd})
rvdd vdd_src vdd 0.5
vvstr vstr_src 0 pwl(0 0 20n {vstress})
rvstr vstr_src vstr 0.5

* controller
* The pins follow VDD, and reset pulses low once VDD is up.
vrst rst_src 0 pwl(0 0 1000n 0 1020n {vdd} 1030n {vdd} 1030.1n 0 1040n 0 1040.1n {vdd})
rrst rst_src rst_n 1k
ren en 0 1k
rmeas meas 0 1k
rac ac 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* macro
xdut vdd vstr 0 en meas ac rst_n trim4 trim3 trim2 trim1 trim0
+ n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 n_valid n_ovf n_done detect berga_dut
cn_valid n_valid 0 10f
cn_ovf n_ovf 0 10f
cn0 n0 0 10f

* gates and rails to watch
* These only observe, so they load nothing in the circuit.
bgate_low gate_low 0 v=v(vstr)-min(min(min(v(xdut.xmacro.strb_s),v(xdut.xmacro.nomb_s)),v(xdut.xmacro.zero_s)),min(v(xdut.xmacro.nomb_r),v(xdut.xmacro.zero_r)))
bvvdd_high vvdd_high 0 v=max(abs(v(xdut.xmacro.vvdd_s)),abs(v(xdut.xmacro.vvdd_r)))

.options method=gear reltol=1e-4
.save v(vdd) v(vstr) v(gate_low) v(vvdd_high) i(vvstr)
.tran 100p 1100n 0 2n uic

* read the VDD-absent state
.meas tran i_vstr_novdd avg i(vvstr) from=600n to=990n
.meas tran i_vstr_novdd_ua param='-1e6*i_vstr_novdd'
.meas tran gate_low_novdd max v(gate_low) from=600n to=990n
.meas tran gate_low_novdd_mv param='1e3*gate_low_novdd'
.meas tran vvdd_novdd max v(vvdd_high) from=600n to=990n
.meas tran vvdd_novdd_mv param='1e3*vvdd_novdd'

* read the off mode once VDD is up
.meas tran gate_low_off max v(gate_low) from=1060n to=1100n
.meas tran gate_low_off_mv param='1e3*gate_low_off'
.meas tran vvdd_off max v(vvdd_high) from=1020n to=1100n
.meas tran vvdd_off_mv param='1e3*vvdd_off'
.end
