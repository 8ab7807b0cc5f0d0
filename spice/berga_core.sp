* BERGA core
.subckt berga_core VDD VSS VVDD_S VVDD_R EN_S EN_R OEN_S OEN_R T4 T3 T2 T1 T0 HOLD_S CLKD RSTB OUT_R PC_I PC_Q CLOSE_R

* rings
xring_s VVDD_S VSS EN_S OEN_S out_s outb_s outq_s outqb_s tap_s berga_ring
xring_r VVDD_R VSS EN_R OEN_R OUT_R outb_r outq_r outqb_r tap_r berga_ring

* trim banks
* The stressed ring's bank is at code 0 in measure mode. HOLD_S turns
* all its switches on outside measure mode and until the ring outputs open, because its floating
* bottom plates would otherwise follow ring S to 1.34 V across the switches' lv gates in AC stress.
xtrim_s tap_s VSS HOLD_S HOLD_S HOLD_S HOLD_S HOLD_S berga_trim
xtrim_r tap_r VSS T4 T3 T2 T1 T0 berga_trim

* fixed offset of ring R
* Four units of the bank's own size, always on, put the typical code near the middle of the bank.
xoffset0 tap_r VSS cap_cmim w=1.14u l=1.14u
xoffset1 tap_r VSS cap_cmim w=1.14u l=1.14u
xoffset2 tap_r VSS cap_cmim w=1.14u l=1.14u
xoffset3 tap_r VSS cap_cmim w=1.14u l=1.14u

* comparators
xcomp_i VDD VSS CLKD RSTB out_s outb_s PC_I berga_pcomp
xcomp_q VDD VSS CLKD RSTB outq_s outqb_s PC_Q berga_pcomp

* reference ring's unused outputs
* dummy comparators, so both rings' drivers see the same loads
xdummy_i VDD VSS VSS VSS VSS outb_r dummy_i berga_pcomp
xdummy_q VDD VSS VSS VSS outq_r outqb_r dummy_q berga_pcomp

* hold ring R's inner outputs outside measure mode
* VVDD_R is 0 V in stress and off, so these nets would float on the dummies' inputs. The devices
* match the OUT_R hold in the macro, 1 um at L = 0.13 um.
xhold_outb_r outb_r CLOSE_R VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_outq_r outq_r CLOSE_R VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_outqb_r outqb_r CLOSE_R VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* matching off devices on ring S's outputs
* Ring S's drivers see the same drain load as ring R's, whose four outputs carry a hold device each.
xload_out_s out_s VSS VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_outb_s outb_s VSS VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_outq_s outq_s VSS VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_outqb_s outqb_s VSS VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends berga_core
