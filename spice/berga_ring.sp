* BERGA ring oscillator
.subckt berga_ring VVDD VSS EN OEN OUT OUTB OUTQ OUTQB TAP

* enable NAND
* The NAND's devices have the stage widths, so n14's gate load equals the other stages'.
xnand_na n0 EN nand_x VSS sg13_lv_nmos w=1.15u l=0.26u ad=0.391p as=0.11p pd=2.98u ps=0.19u
xnand_nb nand_x n14 VSS VSS sg13_lv_nmos w=1.15u l=0.26u ad=0.11p as=0.391p pd=0.19u ps=2.98u
xnand_pa n0 EN VVDD VVDD sg13_lv_pmos w=2.3u l=0.26u as=0.782p ad=0.782p ps=5.28u pd=5.28u
xnand_pb n0 n14 VVDD VVDD sg13_lv_pmos w=2.3u l=0.26u as=0.782p ad=0.782p ps=5.28u pd=5.28u

* inverter stages
xs1 n0 n1 VVDD VSS berga_ring_stage
xs2 n1 n2 VVDD VSS berga_ring_stage
xs3 n2 n3 VVDD VSS berga_ring_stage
xs4 n3 n4 VVDD VSS berga_ring_stage
xs5 n4 n5 VVDD VSS berga_ring_stage
xs6 n5 n6 VVDD VSS berga_ring_stage
xs7 n6 TAP VVDD VSS berga_ring_stage
xs8 TAP n8 VVDD VSS berga_ring_stage
xs9 n8 n9 VVDD VSS berga_ring_stage
xs10 n9 n10 VVDD VSS berga_ring_stage
xs11 n10 n11 VVDD VSS berga_ring_stage
xs12 n11 n12 VVDD VSS berga_ring_stage
xs13 n12 n13 VVDD VSS berga_ring_stage
xs14 n13 n14 VVDD VSS berga_ring_stage

* node loads
* 4.1 by 6.35 um MIM, 39 fF of area and 0.8 fF of fringe: the area of a 5.1 um square, and narrow
* enough that the layout fits a VSS strip between two columns' plates
xc0 n0 VSS cap_cmim w=4.1u l=6.35u
xc1 n1 VSS cap_cmim w=4.1u l=6.35u
xc2 n2 VSS cap_cmim w=4.1u l=6.35u
xc3 n3 VSS cap_cmim w=4.1u l=6.35u
xc4 n4 VSS cap_cmim w=4.1u l=6.35u
xc5 n5 VSS cap_cmim w=4.1u l=6.35u
xc6 n6 VSS cap_cmim w=4.1u l=6.35u
xc7 TAP VSS cap_cmim w=4.1u l=6.35u
xc8 n8 VSS cap_cmim w=4.1u l=6.35u
xc9 n9 VSS cap_cmim w=4.1u l=6.35u
xc10 n10 VSS cap_cmim w=4.1u l=6.35u
xc11 n11 VSS cap_cmim w=4.1u l=6.35u
xc12 n12 VSS cap_cmim w=4.1u l=6.35u
xc13 n13 VSS cap_cmim w=4.1u l=6.35u
xc14 n14 VSS cap_cmim w=4.1u l=6.35u

* output taps
* Small NAND taps keep the drivers' load off the ring nodes. With OEN low every output sits at 0 V,
* so the comparators' lv inputs never see the stress rail.
xt2 n2 OEN t2 VVDD VSS berga_ring_tap
xt3 n3 OEN t3 VVDD VSS berga_ring_tap
xt10 n10 OEN t10 VVDD VSS berga_ring_tap
xt11 n11 OEN t11 VVDD VSS berga_ring_tap

* output drivers
* OUTB and OUTQB are one stage late, a fixed phase offset that the beat count ignores
* OUTQ from n10 lags OUT by 8 stages, about 96 degrees
xo_out t2 OUT VVDD VSS berga_ring_driver
xo_outb t3 OUTB VVDD VSS berga_ring_driver
xo_outq t10 OUTQ VVDD VSS berga_ring_driver
xo_outqb t11 OUTQB VVDD VSS berga_ring_driver
.ends berga_ring

.subckt berga_ring_stage A Y VVDD VSS
* 1.15/2.3 um at L = 0.26 um keeps the pair within 0.35 mA: ring R alone draws 172.9 uA at 117.6 MHz,
* where 1.3/2.6 um drew 194.3 uA at 129.3 MHz (ring bench, tt, extracted core, code 16, by hand).
* Narrower stages would raise the pair's mismatch above 0.45 %.
xn Y A VSS VSS sg13_lv_nmos w=1.15u l=0.26u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xp Y A VVDD VVDD sg13_lv_pmos w=2.3u l=0.26u as=0.782p ad=0.782p ps=5.28u pd=5.28u
.ends berga_ring_stage

.subckt berga_ring_tap A OEN Y VVDD VSS
* 0.6 um on each side puts about 2 fF of gate on the ring node
xna Y A tap_x VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.19u
xnb tap_x OEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.19u ps=1.88u
xpa Y A VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb Y OEN VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends berga_ring_tap

.subckt berga_ring_driver A Y VVDD VSS
* drives a comparator input or the delay chain with edges near 100 ps
xn Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp Y A VVDD VVDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends berga_ring_driver

