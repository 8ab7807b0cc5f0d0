* BERGA virtual-VDD header
.subckt berga_header VDD VSTR NW VSS VVDD STRB NOMB ZERO

* switch to VSTR
* The reference header ties VSTR to its own VVDD, so this switch only loads VVDD_R as it loads VVDD_S.
xstress VVDD STRB VSTR NW sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* switch to VDD
* 680 um keeps the drop under 1 % at slow_cold for 1.6 times the ring current of the 0.65/1.3 um stages,
* which the 1.0/2.0 um stages of the 40 fF core need (440 um read 0.65 % with today's stages)
xnominal VVDD NOMB VDD NW sg13_hv_pmos w=680u l=0.4u ng=68 as=132.2p ad=129.2p ps=726.4u pd=705.8u

* clamp to VSS
xzero VVDD ZERO VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* decouple VVDD
* A ring edge moves about 90 fC, so 2 pF holds it to about 45 mV until the switch, about 20 ps of RC, restores it.
xdec_vvdd VVDD VSS cap_cmim w=36u l=36u

* add wire loads
xw_strb STRB VSS cparasitic c=10f
xw_nomb NOMB VSS cparasitic c=10f
xw_zero ZERO VSS cparasitic c=2f
xw_vvdd VVDD VSS cparasitic c=20f
.ends berga_header
