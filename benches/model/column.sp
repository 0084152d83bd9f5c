* colwear model parameters and check: drawn cell read current, column on a bench sink, periods as drawn and shifted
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
vwl3 wl3_r 0 pwl(0 0 2n 0 2.1n {vdd})
* held off for the sink run
vwl3off wl3_s wl3_r 0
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
vmen men_r 0 pwl(0 0 2n 0 2.1n {vdd})
* held off for the bitline-only sink run
vmenoff men_s men_r 0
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

* bench sink on BL for the capacitance and the fixed delays
isink xdut.bl 0 0

* BL forced for the read current, and the cell's high node held so that the sweep keeps its state
vblforce blforce 0 {vdd}
rblforce blforce xdut.bl 1t
vqbforce qbforce 0 {vdd}
rqbforce qbforce xdut.xr3.qb 1t

.options klu bypass=1
.save v(vdd) v(xdut.s) v(xdut.bl) v(xdut.m) v(xdut.xrf.gate) i(vblforce)
.tran 0.05n 170n

.control
set num_threads=1

op
let supply = v(vdd)
set supply = "$&supply"

* read current of the drawn cell: loop idle, word line on, BL forced
alter vwl3off dc = $supply
alter rblforce = 1m
alter rqbforce = 1m
let old = @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto]
set old = "$&old"
* the shifted cells at the threshold alone, the drawn cell over the whole swing
let below = @VLOW@ - 0.04
let above = @VLOW@ + 0.04
set below = "$&below"
set above = "$&above"
foreach shift 100 150
  alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $old + $shift/1000
  dc vblforce $above $below -0.04
  let current = -i(vblforce)
  wrdata read_current_$shift current
end
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $old
let floor = 0.3*$supply
set floor = "$&floor"
dc vblforce $supply $floor -0.04
let current = -i(vblforce)
wrdata read_current_0 current
meas dc sink find current at=@VLOW@
set sink = "$&sink"
alter rblforce = 1t
alter rqbforce = 1t

* sink run: word line off, BL discharged at the cell's current at the falling threshold
alter vwl3off dc = -$supply
alter isink dc = $sink
tran 0.05n 100n
let half = v(vdd)[0]/2
* trips and peaks are read on M, the node the sensor watches behind the switch
let fixed = 0
let discharge = 0
let top = 0
foreach k 2 3
  let next = $k + 1
  meas tran ts when v(xdut.s)=half rise=$k
  meas tran tn when v(xdut.s)=half rise=$&next
  meas tran trip when v(xdut.m)=@VLOW@ fall=LAST from=0 to=ts
  meas tran tripn when v(xdut.m)=@VLOW@ fall=LAST from=ts to=tn
  meas tran ended when v(xdut.xrf.gate)=half rise=LAST from=ts to=tripn
  meas tran peak max v(xdut.m) from=ended to=tripn
  let fixed = fixed + ended - trip
  let discharge = discharge + tripn - ended
  let top = top + peak
end
let sink_fixed_ns = fixed/2*1e9
let sink_discharge_ns = discharge/2*1e9
let sink_top_v = top/2
echo "sink_fixed_ns = $&sink_fixed_ns"
echo "sink_discharge_ns = $&sink_discharge_ns"
echo "sink_top_v = $&sink_top_v"
* sink run without the monitor capacitors
alter vmenoff dc = -$supply
tran 0.05n 30n
let half = v(vdd)[0]/2
let discharge = 0
let top = 0
foreach k 2 3
  let next = $k + 1
  meas tran ts when v(xdut.s)=half rise=$k
  meas tran tn when v(xdut.s)=half rise=$&next
  meas tran tripn when v(xdut.m)=@VLOW@ fall=LAST from=ts to=tn
  meas tran ended when v(xdut.xrf.gate)=half rise=LAST from=ts to=tripn
  meas tran peak max v(xdut.m) from=ended to=tripn
  let discharge = discharge + tripn - ended
  let top = top + peak
end
let bare_discharge_ns = discharge/2*1e9
let bare_top_v = top/2
echo "bare_discharge_ns = $&bare_discharge_ns"
echo "bare_top_v = $&bare_top_v"
alter vmenoff dc = 0
alter isink dc = 0
alter vwl3off dc = 0

* as drawn
tran 0.05n 130n
let half = v(vdd)[0]/2
meas tran ta when v(xdut.s)=half rise=2
meas tran tb when v(xdut.s)=half rise=5
let period_ns = (tb - ta)/3*1e9
echo "column_period_ns = $&period_ns"

* shifted by 50 mV, a shift that the fit does not use
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $old + 0.05
tran 0.05n 130n
let half = v(vdd)[0]/2
meas tran ta when v(xdut.s)=half rise=2
meas tran tb when v(xdut.s)=half rise=5
let period_ns = (tb - ta)/3*1e9
echo "shifted_column_period_ns = $&period_ns"
.endc
.end
