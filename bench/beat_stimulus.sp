* BERGA beat stimulus: supplies, controller, macro and the reading counter

* trim code bits
.param tb4={floor(trim_code/16)} tb3={floor(trim_code/8)-2*floor(trim_code/16)}
.param tb2={floor(trim_code/4)-2*floor(trim_code/8)} tb1={floor(trim_code/2)-2*floor(trim_code/4)}
.param tb0={trim_code-2*floor(trim_code/2)}

* supplies
* 0.5 Ohm of grid and bond wire in each rail
* Both rails ramp from 0 V with every node, so the run needs no operating point of the stopped rings and latches.
vvdd vdd_src 0 pwl(0 0 0.5n {vdd})
rvdd vdd_src vdd 0.5
* A deck can move VSTR to vstress_next during a stress interval from t_vstr on.
.param t_vstr=1 vstress_next={vstress}
vvstr vstr_src 0 pwl(0 0 0.5n {vstress} {t_vstr} {vstress} {t_vstr+50n} {vstress_next})
rvstr vstr_src vstr 0.5

* controller
* 1 kOhm drivers with 100 ps edges
* reset pulses low once the supplies are up, so the logic sees its falling edge
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
vmode_en en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
* MEAS rises at t_meas, and a deck can leave and enter again at t_exit, t_meas2, t_exit2 and t_meas3.
.param t_exit=1 t_meas2=2 t_exit2=3 t_meas3=4
vmode_meas meas_src 0 pwl(0 0 {t_meas} 0 {t_meas+100p} {vdd} {t_exit} {vdd} {t_exit+100p} 0
+ {t_meas2} 0 {t_meas2+100p} {vdd} {t_exit2} {vdd} {t_exit2+100p} 0 {t_meas3} 0 {t_meas3+100p} {vdd})
rrst rst_src rst_n 1k
ren en_src en 1k
rmeas meas_src meas 1k
* AC rises at t_ac and falls at t_dc, for a deck that moves between DC and AC stress
.param t_ac=1 t_dc=2
vmode_ac ac_src 0 pwl(0 0 {t_ac} 0 {t_ac+100p} {vdd} {t_dc} {vdd} {t_dc+100p} 0)
rac ac_src ac 1k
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

* controller inputs
* each output pin sees about 10 fF of wire and controller input
cn11 n11 0 10f
cn10 n10 0 10f
cn9 n9 0 10f
cn8 n8 0 10f
cn7 n7 0 10f
cn6 n6 0 10f
cn5 n5 0 10f
cn4 n4 0 10f
cn3 n3 0 10f
cn2 n2 0 10f
cn1 n1 0 10f
cn0 n0 0 10f
cvalid n_valid 0 10f
covf n_ovf 0 10f
cdone n_done 0 10f
cdetect detect 0 10f

* end of run
xstop detect done1 done2 done3 first readings_stop

