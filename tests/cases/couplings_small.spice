* Couplings between two rings, a small extracted-style netlist
.subckt berga_core VDD VSS VVDD_S VVDD_R
X0 tap_s VSS cap_cmim l=6.35u w=4.1u
C0 tap_s tap_r 1f
C1 xring_r_n2 xring_s_n3 0.5f
C2 xring_s_n3 xring_r_n2 0.5e-15
C3 VVDD_S VVDD_R 2.5f
C4 xring_s_n5 VSS 40f
C5 net_12_3 xring_r_n5 3f
C6 out_s xring_r_n9 0.0002p
.ends
