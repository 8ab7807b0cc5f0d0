* BERGA core
.subckt berga_core VDD VSS VVDD_S VVDD_R EN_S EN_R OEN_S OEN_R T4 T3 T2 T1 T0 CLKD RSTB OUT_R PC_I PC_Q

* rings
xring_s VVDD_S VSS EN_S OEN_S out_s outb_s outq_s outqb_s tap_s berga_ring
xring_r VVDD_R VSS EN_R OEN_R OUT_R outb_r outq_r outqb_r tap_r berga_ring

* trim banks
* the stressed ring's bank is held at code 0, so code 0 means matched rings
xtrim_s tap_s VSS VSS VSS VSS VSS VSS berga_trim
xtrim_r tap_r VSS T4 T3 T2 T1 T0 berga_trim

* comparators
xcomp_i VDD VSS CLKD RSTB out_s outb_s PC_I berga_pcomp
xcomp_q VDD VSS CLKD RSTB outq_s outqb_s PC_Q berga_pcomp

* reference ring's unused outputs
* dummy comparators, so both rings' drivers see the same loads
xdummy_i VDD VSS VSS VSS VSS outb_r dummy_i berga_pcomp
xdummy_q VDD VSS VSS VSS outq_r outqb_r dummy_q berga_pcomp

* estimated wire loads
* about 60 um from each ring to the comparators, 40 um for CLKD
xw_out_s out_s VSS cparasitic c=6f
xw_outb_s outb_s VSS cparasitic c=6f
xw_outq_s outq_s VSS cparasitic c=6f
xw_outqb_s outqb_s VSS cparasitic c=6f
xw_out_r OUT_R VSS cparasitic c=6f
xw_outb_r outb_r VSS cparasitic c=6f
xw_outq_r outq_r VSS cparasitic c=6f
xw_outqb_r outqb_r VSS cparasitic c=6f
xw_clkd CLKD VSS cparasitic c=4f
xw_tap_s tap_s VSS cparasitic c=1f
xw_tap_r tap_r VSS cparasitic c=1f
.ends berga_core
