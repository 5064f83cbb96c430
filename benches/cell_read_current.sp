bitcell7t read current with WL and BL at VDD and a 0 stored

* supplies and read bias
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vwl wl 0 {vdd}
Vw w 0 0
Vwb wb 0 {vdd}
X1 bl wl w wb vdd 0 bitcell7t

.nodeset v(x1.q)=0 v(x1.qb)={vdd} v(x1.qf)=0

.control
set num_threads=1
op
let i_read_ua = -i(vbl) * 1e6
let q_read_mv = v(x1.q) * 1e3
print i_read_ua
print q_read_mv
.endc

.end
