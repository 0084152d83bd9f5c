* colwear column period parts for the spread between columns: sensor threshold, refill top, slope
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
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* cells hold 0 (BL discharges) or 1 (BLB discharges)
.param state=0
.csparam selected={state}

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

* slow triangle on the discharging bitline, the other held high; both open during the loop run
vforce_bl force_bl 0 pwl(0 {vdd} 20n {vdd} 220n {vdd-(1-state)*0.8*vdd} 420n {vdd})
rforce_bl force_bl xdut.bl 1t
vforce_blb force_blb 0 pwl(0 {vdd} 20n {vdd} 220n {vdd-state*0.8*vdd} 420n {vdd})
rforce_blb force_blb xdut.blb 1t

.ic v(xdut.xr0.q)={state*vdd} v(xdut.xr0.qb)={(1-state)*vdd} v(xdut.xr1.q)={state*vdd} v(xdut.xr1.qb)={(1-state)*vdd} v(xdut.xr2.q)={state*vdd} v(xdut.xr2.qb)={(1-state)*vdd} v(xdut.xr3.q)={state*vdd} v(xdut.xr3.qb)={(1-state)*vdd}
.ic v(xdut.xr4.q)={state*vdd} v(xdut.xr4.qb)={(1-state)*vdd} v(xdut.xr5.q)={state*vdd} v(xdut.xr5.qb)={(1-state)*vdd} v(xdut.xr6.q)={state*vdd} v(xdut.xr6.qb)={(1-state)*vdd} v(xdut.xr7.q)={state*vdd} v(xdut.xr7.qb)={(1-state)*vdd}
.ic v(xdut.xr8.q)={state*vdd} v(xdut.xr8.qb)={(1-state)*vdd} v(xdut.xr9.q)={state*vdd} v(xdut.xr9.qb)={(1-state)*vdd} v(xdut.xr10.q)={state*vdd} v(xdut.xr10.qb)={(1-state)*vdd} v(xdut.xr11.q)={state*vdd} v(xdut.xr11.qb)={(1-state)*vdd}
.ic v(xdut.xr12.q)={state*vdd} v(xdut.xr12.qb)={(1-state)*vdd} v(xdut.xr13.q)={state*vdd} v(xdut.xr13.qb)={(1-state)*vdd} v(xdut.xr14.q)={state*vdd} v(xdut.xr14.qb)={(1-state)*vdd} v(xdut.xr15.q)={state*vdd} v(xdut.xr15.qb)={(1-state)*vdd}
.nodeset v(xdut.xr0.q)={state*vdd} v(xdut.xr0.qb)={(1-state)*vdd} v(xdut.xr1.q)={state*vdd} v(xdut.xr1.qb)={(1-state)*vdd} v(xdut.xr2.q)={state*vdd} v(xdut.xr2.qb)={(1-state)*vdd} v(xdut.xr3.q)={state*vdd} v(xdut.xr3.qb)={(1-state)*vdd}
.nodeset v(xdut.xr4.q)={state*vdd} v(xdut.xr4.qb)={(1-state)*vdd} v(xdut.xr5.q)={state*vdd} v(xdut.xr5.qb)={(1-state)*vdd} v(xdut.xr6.q)={state*vdd} v(xdut.xr6.qb)={(1-state)*vdd} v(xdut.xr7.q)={state*vdd} v(xdut.xr7.qb)={(1-state)*vdd}
.nodeset v(xdut.xr8.q)={state*vdd} v(xdut.xr8.qb)={(1-state)*vdd} v(xdut.xr9.q)={state*vdd} v(xdut.xr9.qb)={(1-state)*vdd} v(xdut.xr10.q)={state*vdd} v(xdut.xr10.qb)={(1-state)*vdd} v(xdut.xr11.q)={state*vdd} v(xdut.xr11.qb)={(1-state)*vdd}
.nodeset v(xdut.xr12.q)={state*vdd} v(xdut.xr12.qb)={(1-state)*vdd} v(xdut.xr13.q)={state*vdd} v(xdut.xr13.qb)={(1-state)*vdd} v(xdut.xr14.q)={state*vdd} v(xdut.xr14.qb)={(1-state)*vdd} v(xdut.xr15.q)={state*vdd} v(xdut.xr15.qb)={(1-state)*vdd}
.ic v(xdut.bl)={vdd} v(xdut.blb)={vdd}

.options klu
.save v(vdd) v(xdut.s) v(xdut.bl) v(xdut.blb) v(xdut.xrf.gate)

.control
set num_threads=1

* a failed meas keeps its last value, so each starts at -1 and is counted if it stays there;
* the count goes from one run to the next as a string, since each run has its own vectors
let missed = 0
op
let state = selected
set state = "$&state"
echo "state = $state"

* static thresholds: bitlines forced through 1 mohm, which the refill pulses cannot move
* the sensor is off without TMEN, so the loop keeps running
alter rforce_bl = 1m
alter rforce_blb = 1m
tran 0.1n 420n
let half = v(vdd)[0]/2
if $state = 0
  let active = v(xdut.bl)
else
  let active = v(xdut.blb)
end
let vl = -1
meas tran vl find active when v(xdut.s)=half rise=1
let missed = missed + (vl lt 0)
let vh = -1
meas tran vh find active when v(xdut.s)=half fall=1 from=220n
let missed = missed + (vh lt 0)
echo "falling_threshold_v = $&vl"
echo "rising_threshold_v = $&vh"
set vl = "$&vl"
set missed = "$&missed"

* loop, bitlines free
alter rforce_bl = 1t
alter rforce_blb = 1t
tran 0.02n 150n
let half = v(vdd)[0]/2
let missed = $missed
if $state = 0
  let active = v(xdut.bl)
else
  let active = v(xdut.blb)
end
let t3 = -1
meas tran t3 when v(xdut.s)=half rise=3
let missed = missed + (t3 lt 0)
let t8 = -1
meas tran t8 when v(xdut.s)=half rise=8
let missed = missed + (t8 lt 0)
let period_ns = (t8 - t3)/5*1e9
let top = -1
meas tran top max active from=t3 to=t8
let missed = missed + (top lt 0)
echo "top_v = $&top"

* trip is the bitline crossing the static threshold, end of refill the refill gate rising after the last pulse
let fixed = 0
let discharge = 0
foreach k 3 4 5 6 7
  let next = $k + 1
  let ts = -1
  meas tran ts when v(xdut.s)=half rise=$k
  let missed = missed + (ts lt 0)
  let tn = -1
  meas tran tn when v(xdut.s)=half rise=$&next
  let missed = missed + (tn lt 0)
  let trip = -1
  meas tran trip when active=$vl fall=LAST from=0 to=ts
  let missed = missed + (trip lt 0)
  let tripn = -1
  meas tran tripn when active=$vl fall=LAST from=ts to=tn
  let missed = missed + (tripn lt 0)
  let ended = -1
  meas tran ended when v(xdut.xrf.gate)=half rise=LAST from=ts to=tripn
  let missed = missed + (ended lt 0)
  let fixed = fixed + ended - trip
  let discharge = discharge + tripn - ended
end
let fixed_ns = fixed/5*1e9
let discharge_ns = discharge/5*1e9

* discharge slope between 70 and 30 percent of the swing above the threshold
let upper = $vl + 0.7*(top - $vl)
let lower = $vl + 0.3*(top - $vl)
let spent = 0
foreach k 3 4 5 6 7
  let ts = -1
  meas tran ts when v(xdut.s)=half rise=$k
  let missed = missed + (ts lt 0)
  let ta = -1
  meas tran ta when active=upper fall=1 from=ts
  let missed = missed + (ta lt 0)
  let tb = -1
  meas tran tb when active=lower fall=1 from=ta
  let missed = missed + (tb lt 0)
  let spent = spent + tb - ta
end
let slope_v_ns = 5*(upper - lower)/spent*1e-9
echo "slope_v_ns = $&slope_v_ns"
echo "fixed_ns = $&fixed_ns"
echo "discharge_ns = $&discharge_ns"
echo "period_ns = $&period_ns"
echo "missed_measures = $&missed"
.endc
.end
