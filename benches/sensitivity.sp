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
* word 3 holds 0 and discharges BL until 140 ns, then word 4 holds 1 and discharges BLB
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
vwl3 wl3_s 0 pwl(0 0 2n 0 2.1n {vdd} 140n {vdd} 140.1n 0)
rwl3 wl3_s wl3 200
cwl3 wl3 0 120f
vwl4 wl4_s 0 pwl(0 0 140n 0 140.1n {vdd})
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

* odd words hold 0 and even words 1, so each bitline has seven idle cells leaking into it
.ic v(xdut.xr0.q)={1*vdd} v(xdut.xr0.qb)={0*vdd} v(xdut.xr1.q)={0*vdd} v(xdut.xr1.qb)={1*vdd} v(xdut.xr2.q)={1*vdd} v(xdut.xr2.qb)={0*vdd} v(xdut.xr3.q)={0*vdd} v(xdut.xr3.qb)={1*vdd}
.ic v(xdut.xr4.q)={1*vdd} v(xdut.xr4.qb)={0*vdd} v(xdut.xr5.q)={0*vdd} v(xdut.xr5.qb)={1*vdd} v(xdut.xr6.q)={1*vdd} v(xdut.xr6.qb)={0*vdd} v(xdut.xr7.q)={0*vdd} v(xdut.xr7.qb)={1*vdd}
.ic v(xdut.xr8.q)={1*vdd} v(xdut.xr8.qb)={0*vdd} v(xdut.xr9.q)={0*vdd} v(xdut.xr9.qb)={1*vdd} v(xdut.xr10.q)={1*vdd} v(xdut.xr10.qb)={0*vdd} v(xdut.xr11.q)={0*vdd} v(xdut.xr11.qb)={1*vdd}
.ic v(xdut.xr12.q)={1*vdd} v(xdut.xr12.qb)={0*vdd} v(xdut.xr13.q)={0*vdd} v(xdut.xr13.qb)={1*vdd} v(xdut.xr14.q)={1*vdd} v(xdut.xr14.qb)={0*vdd} v(xdut.xr15.q)={0*vdd} v(xdut.xr15.qb)={1*vdd}
.nodeset v(xdut.xr0.q)={1*vdd} v(xdut.xr0.qb)={0*vdd} v(xdut.xr1.q)={0*vdd} v(xdut.xr1.qb)={1*vdd} v(xdut.xr2.q)={1*vdd} v(xdut.xr2.qb)={0*vdd} v(xdut.xr3.q)={0*vdd} v(xdut.xr3.qb)={1*vdd}
.nodeset v(xdut.xr4.q)={1*vdd} v(xdut.xr4.qb)={0*vdd} v(xdut.xr5.q)={0*vdd} v(xdut.xr5.qb)={1*vdd} v(xdut.xr6.q)={1*vdd} v(xdut.xr6.qb)={0*vdd} v(xdut.xr7.q)={0*vdd} v(xdut.xr7.qb)={1*vdd}
.nodeset v(xdut.xr8.q)={1*vdd} v(xdut.xr8.qb)={0*vdd} v(xdut.xr9.q)={0*vdd} v(xdut.xr9.qb)={1*vdd} v(xdut.xr10.q)={1*vdd} v(xdut.xr10.qb)={0*vdd} v(xdut.xr11.q)={0*vdd} v(xdut.xr11.qb)={1*vdd}
.nodeset v(xdut.xr12.q)={1*vdd} v(xdut.xr12.qb)={0*vdd} v(xdut.xr13.q)={0*vdd} v(xdut.xr13.qb)={1*vdd} v(xdut.xr14.q)={1*vdd} v(xdut.xr14.qb)={0*vdd} v(xdut.xr15.q)={0*vdd} v(xdut.xr15.qb)={1*vdd}
.ic v(xdut.bl)={vdd} v(xdut.blb)={vdd}

* at the default reltol one period scatters by up to 0.7 %, more than the side offset that is read here
.options klu bypass=1 reltol=3e-4
.save v(vdd) v(xdut.s)
.tran 0.05n 285n

.control
set num_threads=1

* thresholds are read 20 ps into a run with the precharge on, so the shifted devices see one bias
op
let supply = v(vdd)
set supply = "$&supply"
alter vpreb dc = 0
tran 10p 20p
let bl_vth0 = @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[vth]
let blb_vth0 = @m.xdut.xr4.xm2.msky130_fd_pr__nfet_01v8[vth]
let bl_old = @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto]
let blb_old = @m.xdut.xr4.xm2.msky130_fd_pr__nfet_01v8[delvto]
set bl_vth0 = "$&bl_vth0"
set blb_vth0 = "$&blb_vth0"
set bl_old = "$&bl_old"
set blb_old = "$&blb_old"
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $bl_old + 0.05
alter @m.xdut.xr4.xm2.msky130_fd_pr__nfet_01v8[delvto] = $blb_old + 0.05
tran 10p 20p
let bl_shift = (@m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[vth] - $bl_vth0)*1000
let blb_shift = (@m.xdut.xr4.xm2.msky130_fd_pr__nfet_01v8[vth] - $blb_vth0)*1000
let vth_shift_mv = (abs(bl_shift - 50) gt abs(blb_shift - 50)) ? bl_shift : blb_shift
echo "vth_shift_bl_mv = $&bl_shift"
echo "vth_shift_blb_mv = $&blb_shift"
echo "vth_shift_mv = $&vth_shift_mv"
alter vpreb dc = $supply
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $bl_old
alter @m.xdut.xr4.xm2.msky130_fd_pr__nfet_01v8[delvto] = $blb_old

* as drawn, two periods from the second sensor edge of each word line
tran 0.05n 285n
let half = v(vdd)[0]/2
meas tran ta when v(xdut.s)=half rise=2
meas tran tb when v(xdut.s)=half rise=4
let bl_period = (tb - ta)/2
meas tran ta when v(xdut.s)=half rise=2 from=140n
meas tran tb when v(xdut.s)=half rise=4 from=140n
let blb_period = (tb - ta)/2
set bl_period0 = "$&bl_period"
set blb_period0 = "$&blb_period"
let period_bl_ns = bl_period*1e9
let period_blb_ns = blb_period*1e9
let period_ns = (bl_period gt blb_period) ? period_bl_ns : period_blb_ns
let side_offset_pct = 200*abs(bl_period - blb_period)/(bl_period + blb_period)
echo "period_bl_ns = $&period_bl_ns"
echo "period_blb_ns = $&period_blb_ns"
echo "period_ns = $&period_ns"
echo "side_offset_pct = $&side_offset_pct"

* both conducting access devices shifted
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $bl_old + 0.05
alter @m.xdut.xr4.xm2.msky130_fd_pr__nfet_01v8[delvto] = $blb_old + 0.05
tran 0.05n 285n
let half = v(vdd)[0]/2
meas tran ta when v(xdut.s)=half rise=2
meas tran tb when v(xdut.s)=half rise=4
let bl_period = (tb - ta)/2
meas tran ta when v(xdut.s)=half rise=2 from=140n
meas tran tb when v(xdut.s)=half rise=4 from=140n
let blb_period = (tb - ta)/2
let drop_bl_pct = 100*(1 - $bl_period0/bl_period)
let drop_blb_pct = 100*(1 - $blb_period0/blb_period)
let drop_pct = (drop_bl_pct lt drop_blb_pct) ? drop_bl_pct : drop_blb_pct
echo "drop_bl_pct = $&drop_bl_pct"
echo "drop_blb_pct = $&drop_blb_pct"
echo "drop_pct = $&drop_pct"
.endc
.end
