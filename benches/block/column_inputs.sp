* colwear column input capacitance, for the column loads of the read bench
.include $ROOT/build/cells/bitcell.spice
.include $ROOT/build/cells/inv.spice
.include $ROOT/build/cells/inv4.spice
.include $ROOT/build/cells/inv16.spice
.include $ROOT/build/cells/nand2.spice
.include $ROOT/build/cells/level_sensor.spice
.include $ROOT/build/cells/monitor_cap.spice
.include $ROOT/build/cells/monitor_switch.spice
.include $ROOT/build/cells/one_shot.spice
.include $ROOT/build/cells/precharge.spice
.include $ROOT/build/cells/refill.spice
.include $ROOT/build/cells/sense_amp.spice
.include $ROOT/build/cells/tff.spice
.include $ROOT/build/cells/write_driver.spice
.include $ROOT/spice/column.spice

vvdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* wl3 ramped, 0.5 ns
vwl3 wl3_0 0 pwl(0 0 2n 0 2.5n {vdd})
x0 low low low wl3_0 low low low low low low low low low low low low low low low low low low q_0 mon_0 vdd vdd 0 column
* preb ramped, 0.5 ns
vpreb preb_1 0 pwl(0 0 2n 0 2.5n {vdd})
x1 low low low low low low low low low low low low low low low low preb_1 low low low low low q_1 mon_1 vdd vdd 0 column
* wen ramped, 0.5 ns
vwen wen_2 0 pwl(0 0 2n 0 2.5n {vdd})
x2 low low low low low low low low low low low low low low low low low wen_2 low low low low q_2 mon_2 vdd vdd 0 column
* sae ramped, 0.5 ns
vsae sae_3 0 pwl(0 0 2n 0 2.5n {vdd})
x3 low low low low low low low low low low low low low low low low low low sae_3 low low low q_3 mon_3 vdd vdd 0 column
* d ramped, 0.5 ns
vd d_4 0 pwl(0 0 2n 0 2.5n {vdd})
x4 low low low low low low low low low low low low low low low low low low low d_4 low low q_4 mon_4 vdd vdd 0 column
* tmen ramped, 0.5 ns
vtmen tmen_5 0 pwl(0 0 2n 0 2.5n {vdd})
x5 low low low low low low low low low low low low low low low low low low low low tmen_5 low q_5 mon_5 vdd vdd 0 column
* men ramped, 0.5 ns
vmen men_6 0 pwl(0 0 2n 0 2.5n {vdd})
x6 low low low low low low low low low low low low low low low low low low low low low men_6 q_6 mon_6 vdd vdd 0 column

.ic v(x0.bl)={vdd} v(x0.blb)={vdd} v(x1.bl)={vdd} v(x1.blb)={vdd} v(x2.bl)={vdd} v(x2.blb)={vdd} v(x3.bl)={vdd} v(x3.blb)={vdd} v(x4.bl)={vdd} v(x4.blb)={vdd} v(x5.bl)={vdd} v(x5.blb)={vdd} v(x6.bl)={vdd} v(x6.blb)={vdd}
.tran 10p 6n
.control
set num_threads=1
run
meas tran qwl3 integ i(vwl3) from=1.5n to=6n
let cwl3 = -qwl3/v(vdd)[0]*1e15
echo "wl3_ff = $&cwl3"
meas tran qpreb integ i(vpreb) from=1.5n to=6n
let cpreb = -qpreb/v(vdd)[0]*1e15
echo "preb_ff = $&cpreb"
meas tran qwen integ i(vwen) from=1.5n to=6n
let cwen = -qwen/v(vdd)[0]*1e15
echo "wen_ff = $&cwen"
meas tran qsae integ i(vsae) from=1.5n to=6n
let csae = -qsae/v(vdd)[0]*1e15
echo "sae_ff = $&csae"
meas tran qd integ i(vd) from=1.5n to=6n
let cd = -qd/v(vdd)[0]*1e15
echo "d_ff = $&cd"
meas tran qtmen integ i(vtmen) from=1.5n to=6n
let ctmen = -qtmen/v(vdd)[0]*1e15
echo "tmen_ff = $&ctmen"
meas tran qmen integ i(vmen) from=1.5n to=6n
let cmen = -qmen/v(vdd)[0]*1e15
echo "men_ff = $&cmen"
.endc
.end
