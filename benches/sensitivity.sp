* colwear monitor sensitivity to a 50 mV access threshold shift
.include $ROOT/build/cells/bitcell.spice
.include $ROOT/build/cells/inv.spice
.include $ROOT/build/cells/inv4.spice
.include $ROOT/build/cells/inv16.spice
.include $ROOT/build/cells/nand2.spice
.include $ROOT/build/cells/level_sensor.spice
.include $ROOT/build/cells/monitor_cap.spice
.include $ROOT/build/cells/one_shot.spice
.include $ROOT/build/cells/precharge.spice
.include $ROOT/build/cells/refill.spice
.include $ROOT/build/cells/sense_amp.spice
.include $ROOT/build/cells/tff.spice
.include $ROOT/build/cells/write_driver.spice
.include $ROOT/spice/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
* header on-resistance estimate
rvddp vdd vddp 2

* periphery held in test mode: no precharge, no write, no sense, mask bit set
vpreb preb_s 0 {vdd}
rpreb preb_s preb 200
vwen wen_s 0 0
rwen wen_s wen 200
vsae sae_s 0 0
rsae sae_s sae 200
vd d_s 0 {vdd}
rd d_s d 200

* the other 15 columns on each word line: 120 fF, word line driver 200 ohm
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae d tmen men q mon vdd vddp 0 column
vwl0 wl0_s 0 0
rwl0 wl0_s wl0 200
cwl0 wl0 0 120f
vwl1 wl1_s 0 0
rwl1 wl1_s wl1 200
cwl1 wl1 0 120f
vwl2 wl2_s 0 0
rwl2 wl2_s wl2 200
cwl2 wl2 0 120f
vwl3 wl3_s 0 pwl(0 0 2n 0 2.1n {vdd})
rwl3 wl3_s wl3 200
cwl3 wl3 0 120f
vwl4 wl4_s 0 0
rwl4 wl4_s wl4 200
cwl4 wl4 0 120f
vwl5 wl5_s 0 0
rwl5 wl5_s wl5 200
cwl5 wl5 0 120f
vwl6 wl6_s 0 0
rwl6 wl6_s wl6 200
cwl6 wl6 0 120f
vwl7 wl7_s 0 0
rwl7 wl7_s wl7 200
cwl7 wl7 0 120f
vwl8 wl8_s 0 0
rwl8 wl8_s wl8 200
cwl8 wl8 0 120f
vwl9 wl9_s 0 0
rwl9 wl9_s wl9 200
cwl9 wl9 0 120f
vwl10 wl10_s 0 0
rwl10 wl10_s wl10 200
cwl10 wl10 0 120f
vwl11 wl11_s 0 0
rwl11 wl11_s wl11 200
cwl11 wl11 0 120f
vwl12 wl12_s 0 0
rwl12 wl12_s wl12 200
cwl12 wl12 0 120f
vwl13 wl13_s 0 0
rwl13 wl13_s wl13 200
cwl13 wl13 0 120f
vwl14 wl14_s 0 0
rwl14 wl14_s wl14 200
cwl14 wl14 0 120f
vwl15 wl15_s 0 0
rwl15 wl15_s wl15 200
cwl15 wl15 0 120f
vtmen tmen_s 0 pwl(0 0 2n 0 2.1n {vdd})
rtmen tmen_s tmen 200
vmen men_s 0 pwl(0 0 2n 0 2.1n {vdd})
rmen men_s men 200
cq q 0 10f
xmonff 0 mon 0 0 vdd vdd monq sky130_fd_sc_hd__dfxtp_1
.ic v(xdut.xr0.q)={0*vdd} v(xdut.xr0.qb)={1*vdd} v(xdut.xr1.q)={0*vdd} v(xdut.xr1.qb)={1*vdd} v(xdut.xr2.q)={0*vdd} v(xdut.xr2.qb)={1*vdd} v(xdut.xr3.q)={0*vdd} v(xdut.xr3.qb)={1*vdd}
.ic v(xdut.xr4.q)={0*vdd} v(xdut.xr4.qb)={1*vdd} v(xdut.xr5.q)={0*vdd} v(xdut.xr5.qb)={1*vdd} v(xdut.xr6.q)={0*vdd} v(xdut.xr6.qb)={1*vdd} v(xdut.xr7.q)={0*vdd} v(xdut.xr7.qb)={1*vdd}
.ic v(xdut.xr8.q)={0*vdd} v(xdut.xr8.qb)={1*vdd} v(xdut.xr9.q)={0*vdd} v(xdut.xr9.qb)={1*vdd} v(xdut.xr10.q)={0*vdd} v(xdut.xr10.qb)={1*vdd} v(xdut.xr11.q)={0*vdd} v(xdut.xr11.qb)={1*vdd}
.ic v(xdut.xr12.q)={0*vdd} v(xdut.xr12.qb)={1*vdd} v(xdut.xr13.q)={0*vdd} v(xdut.xr13.qb)={1*vdd} v(xdut.xr14.q)={0*vdd} v(xdut.xr14.qb)={1*vdd} v(xdut.xr15.q)={0*vdd} v(xdut.xr15.qb)={1*vdd}
.nodeset v(xdut.xr0.q)={0*vdd} v(xdut.xr0.qb)={1*vdd} v(xdut.xr1.q)={0*vdd} v(xdut.xr1.qb)={1*vdd} v(xdut.xr2.q)={0*vdd} v(xdut.xr2.qb)={1*vdd} v(xdut.xr3.q)={0*vdd} v(xdut.xr3.qb)={1*vdd}
.nodeset v(xdut.xr4.q)={0*vdd} v(xdut.xr4.qb)={1*vdd} v(xdut.xr5.q)={0*vdd} v(xdut.xr5.qb)={1*vdd} v(xdut.xr6.q)={0*vdd} v(xdut.xr6.qb)={1*vdd} v(xdut.xr7.q)={0*vdd} v(xdut.xr7.qb)={1*vdd}
.nodeset v(xdut.xr8.q)={0*vdd} v(xdut.xr8.qb)={1*vdd} v(xdut.xr9.q)={0*vdd} v(xdut.xr9.qb)={1*vdd} v(xdut.xr10.q)={0*vdd} v(xdut.xr10.qb)={1*vdd} v(xdut.xr11.q)={0*vdd} v(xdut.xr11.qb)={1*vdd}
.nodeset v(xdut.xr12.q)={0*vdd} v(xdut.xr12.qb)={1*vdd} v(xdut.xr13.q)={0*vdd} v(xdut.xr13.qb)={1*vdd} v(xdut.xr14.q)={0*vdd} v(xdut.xr14.qb)={1*vdd} v(xdut.xr15.q)={0*vdd} v(xdut.xr15.qb)={1*vdd}
.ic v(xdut.bl)={vdd} v(xdut.blb)={vdd}

.options klu bypass=1
.save v(vdd) v(xdut.s)
.tran 0.05n 170n

.control
set num_threads=1

* thresholds are read 20 ps into a run with the precharge on, so the shifted device sees one bias
op
let supply = v(vdd)
set supply = "$&supply"
alter vpreb dc = 0
tran 10p 20p
let vth0 = @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[vth]
set vth0 = "$&vth0"
let old = @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto]
set old = "$&old"
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $old + 0.05
tran 10p 20p
let vth1 = @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[vth]
let vth_shift_mv = (vth1 - $vth0)*1000
echo "vth_shift_mv = $&vth_shift_mv"
alter vpreb dc = $supply
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $old

* as drawn
tran 0.05n 170n
let half = v(vdd)[0]/2
meas tran ta when v(xdut.s)=half rise=2
meas tran tb when v(xdut.s)=half rise=5
let period = (tb - ta)/3
set period0 = "$&period"
let period_ns = period*1e9
echo "period_ns = $&period_ns"

* shifted
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $old + 0.05
tran 0.05n 170n
let half = v(vdd)[0]/2
meas tran ta when v(xdut.s)=half rise=2
meas tran tb when v(xdut.s)=half rise=5
let period = (tb - ta)/3
let period_ns = period*1e9
echo "shifted_period_ns = $&period_ns"
let drop_pct = 100*(1 - $period0/period)
echo "drop_pct = $&drop_pct"
.endc
.end
