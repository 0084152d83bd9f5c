* colwear bitline capacitance in normal operation, precharge off and every word line low
.include $ROOT/build/cells/column_flat.spice

vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vpreb preb 0 {vdd}
vlow low 0 0

* each bitline swept in turn, the read swing first and then to ground
vbl xdut.bl 0 pwl(0 {vdd} 2n {vdd} 3n {vdd-0.4} 5n {vdd-0.4} 6n {vdd} 8n {vdd} 9n 0 11n 0 12n {vdd})
vblb xdut.blb 0 pwl(0 {vdd} 14n {vdd} 15n {vdd-0.4} 17n {vdd-0.4} 18n {vdd} 20n {vdd} 21n 0 23n 0 24n {vdd})

xdut low low low low low low low low low low low low low low low low preb low low low low low q mon vdd vddp 0 column
* every cell holds 0
.ic v(xdut.xr0.q)=0 v(xdut.xr0.qb)={vdd} v(xdut.xr1.q)=0 v(xdut.xr1.qb)={vdd} v(xdut.xr2.q)=0 v(xdut.xr2.qb)={vdd} v(xdut.xr3.q)=0 v(xdut.xr3.qb)={vdd}
.ic v(xdut.xr4.q)=0 v(xdut.xr4.qb)={vdd} v(xdut.xr5.q)=0 v(xdut.xr5.qb)={vdd} v(xdut.xr6.q)=0 v(xdut.xr6.qb)={vdd} v(xdut.xr7.q)=0 v(xdut.xr7.qb)={vdd}
.ic v(xdut.xr8.q)=0 v(xdut.xr8.qb)={vdd} v(xdut.xr9.q)=0 v(xdut.xr9.qb)={vdd} v(xdut.xr10.q)=0 v(xdut.xr10.qb)={vdd} v(xdut.xr11.q)=0 v(xdut.xr11.qb)={vdd}
.ic v(xdut.xr12.q)=0 v(xdut.xr12.qb)={vdd} v(xdut.xr13.q)=0 v(xdut.xr13.qb)={vdd} v(xdut.xr14.q)=0 v(xdut.xr14.qb)={vdd} v(xdut.xr15.q)=0 v(xdut.xr15.qb)={vdd}

.options bypass=0
.tran 10p 25n
.control
set num_threads=1
run
meas tran qbl_read integ i(vbl) from=2n to=5n
meas tran qbl_full integ i(vbl) from=8n to=11n
meas tran qblb_read integ i(vblb) from=14n to=17n
meas tran qblb_full integ i(vblb) from=20n to=23n
let bl_read_ff = qbl_read/0.4*1e15
let bl_full_ff = qbl_full/v(vdd)[0]*1e15
let blb_read_ff = qblb_read/0.4*1e15
let blb_full_ff = qblb_full/v(vdd)[0]*1e15
echo "bl_read_ff = $&bl_read_ff"
echo "bl_full_ff = $&bl_full_ff"
echo "blb_read_ff = $&blb_read_ff"
echo "blb_full_ff = $&blb_full_ff"
.endc
.end
