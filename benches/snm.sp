* colwear bitcell read static noise margin
.include $ROOT/build/cells/bitcell.spice

vvdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
x1 bl blb wl vdd 0 bitcell

* each storage node is forced through its own resistor so both curves come from this one instance
vforce_q force_q 0 0
rforce_q force_q x1.q 1t
vforce_qb force_qb 0 0
rforce_qb force_qb x1.qb 1t

.control
set num_threads=1
set wr_singlescale
op
let top = v(vdd)
let step = top / 400
set top = $&top
set step = $&step
alter rforce_q = 1m
alter rforce_qb = 1t
dc vforce_q 0 $top $step
wrdata butterfly_q.dat v(x1.qb)
alter rforce_q = 1t
alter rforce_qb = 1m
dc vforce_qb 0 $top $step
wrdata butterfly_qb.dat v(x1.q)
.endc
.end
