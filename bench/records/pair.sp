* BERGA ring pair with its trim banks

* supplies
vvdd_s vdd_s 0 {vdd}
vvdd_r vdd_r 0 {vdd}
vvdd vdd 0 {vdd}
ren_s vdd en_s 1k
ren_r vdd en_r 1k
roen_s vdd oen_s 1k
roen_r vdd oen_r 1k

* trim code of ring R
.param code=0
vtrim4 trim4 0 {vdd*floor(code/16)}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
rtrim4 trim4 t4 1k
rtrim3 trim3 t3 1k
rtrim2 trim2 t2 1k
rtrim1 trim1 t1 1k
rtrim0 trim0 t0 1k

* rings and banks as the core wires them
xring_s vdd_s 0 en_s oen_s out_s outb_s outq_s outqb_s tap_s berga_ring
xring_r vdd_r 0 en_r oen_r out_r outb_r outq_r outqb_r tap_r berga_ring
xtrim_s tap_s 0 0 0 0 0 0 berga_trim
xtrim_r tap_r 0 t4 t3 t2 t1 t0 berga_trim

* comparator inputs
* An equal capacitor stands for the input of each comparator or of the delay chain, so both rings see one load.
xin_out_s out_s 0 cparasitic c=2f
xin_outb_s outb_s 0 cparasitic c=2f
xin_outq_s outq_s 0 cparasitic c=2f
xin_outqb_s outqb_s 0 cparasitic c=2f
xin_out_r out_r 0 cparasitic c=2f
xin_outb_r outb_r 0 cparasitic c=2f
xin_outq_r outq_r 0 cparasitic c=2f
xin_outqb_r outqb_r 0 cparasitic c=2f

* start both rings from a defined state
.ic v(xring_s.n0)=0 v(xring_r.n0)=0
