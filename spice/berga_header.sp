* BERGA virtual-VDD header
.subckt berga_header VDD VSTR NW VSS VVDD STRB NOMB ZERO

* switch to VSTR
* The reference header ties VSTR to its own VVDD, so this switch only loads VVDD_R as it loads VVDD_S.
xstress VVDD STRB VSTR NW sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* switch to VDD
* 440 um keeps the drop under 1 % at slow_cold
xnominal VVDD NOMB VDD NW sg13_hv_pmos w=440u l=0.4u ng=44 as=86.6p ad=83.6p ps=477.3u pd=456.7u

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
