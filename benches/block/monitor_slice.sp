* colwear column slice, precharge and oscillation monitor
.include $ROOT/build/cells/bitcell.spice
.include $ROOT/build/cells/precharge.spice
.include $ROOT/build/cells/refill.spice
.include $ROOT/build/cells/monitor_cap.spice
.include $ROOT/build/cells/level_sensor.spice
.include $ROOT/build/cells/one_shot.spice
.include $ROOT/build/cells/tff.spice

.param state=0 blstart=1 ctopstart=1 normal=0
.param ton=1n
.csparam vddc={vdd}

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vgated vddp_source 0 {vdd}
rgated vddp_source vddp 1

* edge sources, 100 ohm and 80 ps edges
vpreb preb_source 0 pulse({vdd} {vdd*(1-normal)} {ton} 80p 80p 1 2)
rpreb preb_source preb 100
vtmen tmen_source 0 pulse(0 {vdd*(1-normal)} {ton} 80p 80p 1 2)
rtmen tmen_source tmen 100
vmen men_source 0 pulse(0 {vdd*(1-normal)} {ton} 80p 80p 1 2)
rmen men_source men 100
vmenb menb_source 0 pulse({vdd} {vdd*normal} {ton} 80p 80p 1 2)
rmenb menb_source menb 100

* word line 3 from the row driver
vwl wl_source 0 pulse(0 {vdd*(1-normal)} {ton} 80p 80p 1 2)
rwl wl_source wl 200
cwl wl 0 8f

* bitcells, word 3 selected
xr0 bl blb 0 vdd 0 bitcell
xr1 bl blb 0 vdd 0 bitcell
xr2 bl blb 0 vdd 0 bitcell
xr3 bl blb wl vdd 0 bitcell
xr4 bl blb 0 vdd 0 bitcell
xr5 bl blb 0 vdd 0 bitcell
xr6 bl blb 0 vdd 0 bitcell
xr7 bl blb 0 vdd 0 bitcell
xr8 bl blb 0 vdd 0 bitcell
xr9 bl blb 0 vdd 0 bitcell
xr10 bl blb 0 vdd 0 bitcell
xr11 bl blb 0 vdd 0 bitcell
xr12 bl blb 0 vdd 0 bitcell
xr13 bl blb 0 vdd 0 bitcell
xr14 bl blb 0 vdd 0 bitcell
xr15 bl blb 0 vdd 0 bitcell

* write driver and sense amplifier 5 fF, metal 2 over 16 cells 8 fF
cbl bl 0 13f
cblb blb 0 13f

* column monitor
xpre preb vddp bl blb vddp 0 precharge
xrefill pulseb bl blb vddp 0 refill
xcap_bl men menb bl vddp 0 monitor_cap
xcap_blb men menb blb vddp 0 monitor_cap
xsense bl blb s vddp 0 tmen level_sensor
xshot s tmen pulseb vddp 0 one_shot
xdiv1 s tmen q1 vddp 0 tff
xdiv2 q1 tmen q2 vddp 0 tff
xdiv3 q2 tmen q3 vddp 0 tff
xdiv4 q3 tmen mon vddp 0 tff
cmon mon 0 2f

* second sensor on a slow triangle for its static thresholds
vref ref_source 0 pwl(0 {vdd} 50n {0.2*vdd} 100n {vdd})
rref ref_source ref 100
xref ref vddp refs vddp 0 vddp level_sensor
cref refs 0 10f

* stored words and start state
.ic v(xr0.q)={vdd*state} v(xr0.qb)={vdd*(1-state)}
.ic v(xr1.q)={vdd*state} v(xr1.qb)={vdd*(1-state)}
.ic v(xr2.q)={vdd*state} v(xr2.qb)={vdd*(1-state)}
.ic v(xr3.q)={vdd*state} v(xr3.qb)={vdd*(1-state)}
.ic v(xr4.q)={vdd*state} v(xr4.qb)={vdd*(1-state)}
.ic v(xr5.q)={vdd*state} v(xr5.qb)={vdd*(1-state)}
.ic v(xr6.q)={vdd*state} v(xr6.qb)={vdd*(1-state)}
.ic v(xr7.q)={vdd*state} v(xr7.qb)={vdd*(1-state)}
.ic v(xr8.q)={vdd*state} v(xr8.qb)={vdd*(1-state)}
.ic v(xr9.q)={vdd*state} v(xr9.qb)={vdd*(1-state)}
.ic v(xr10.q)={vdd*state} v(xr10.qb)={vdd*(1-state)}
.ic v(xr11.q)={vdd*state} v(xr11.qb)={vdd*(1-state)}
.ic v(xr12.q)={vdd*state} v(xr12.qb)={vdd*(1-state)}
.ic v(xr13.q)={vdd*state} v(xr13.qb)={vdd*(1-state)}
.ic v(xr14.q)={vdd*state} v(xr14.qb)={vdd*(1-state)}
.ic v(xr15.q)={vdd*state} v(xr15.qb)={vdd*(1-state)}
.ic v(bl)={vdd*blstart} v(blb)={vdd}
.ic v(xcap_bl.ctop)={vdd*ctopstart} v(xcap_blb.ctop)={vdd*ctopstart}

.control
set num_threads=1
let half = vddc/2
set half = "$&half"

foreach run 1 2 3 4 5 6
  set stop = 240n
  if $run = 1
    set tag = ""
  end
  if $run = 2
    alterparam state=0
    alterparam blstart=1
    alterparam ctopstart=1
    set tag = "_shift"
  end
  if $run = 3
    alterparam state=1
    alterparam blstart=1
    alterparam ctopstart=1
    set tag = "_words1"
  end
  if $run = 4
    alterparam state=0
    alterparam blstart=0
    alterparam ctopstart=1
    set tag = "_bl_low"
    set stop = 150n
  end
  if $run = 5
    alterparam state=0
    alterparam blstart=1
    alterparam ctopstart=0
    set tag = "_ctop_zero"
    set stop = 150n
  end
  if $run = 6
    alterparam ctopstart=1
    alterparam blstart=0
    alterparam normal=1
    set stop = 10n
  end
  reset
  if $run = 2
    let old = @m.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto]
    alter @m.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = old + 0.05
  end
  save v(bl) v(blb) v(s) v(pulseb) v(tmen) v(mon) v(xrefill.gate) v(ref) v(refs) v(preb) v(xcap_bl.ctop) v(xcap_blb.ctop)
  tran 10p $stop 0 10p

  * normal mode, restore after a write
  if $run = 6
    meas tran release when v(preb)=$half fall=1
    let level = 0.95 * vddc
    meas tran restored when v(bl)=$&level rise=1
    let restore_ns = (restored - release) * 1e9
    echo "restore_ns = $&restore_ns"
    break
  end

  if $run = 3
    let active = v(blb)
    let store = v(xcap_blb.ctop)
  else
    let active = v(bl)
    let store = v(xcap_bl.ctop)
  end

  * sensor thresholds from the triangle
  meas tran vl find v(ref) when v(refs)=$half rise=1
  meas tran vh find v(ref) when v(refs)=$half fall=1

  * steps between samples, an event is flagged at the sample after it
  let points = length(time)
  let after = time[1,points-1]
  let step = after - time[0,points-2]
  let rank = points - 1 - vector(points - 1)
  let high = v(s) gt half
  let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
  let tmen_high = v(tmen) gt half
  let entry_flag = (tmen_high[1,points-1] - tmen_high[0,points-2]) gt 0.5
  let entry = after[points - 1 - vecmax(entry_flag * rank)]
  let pulsing = v(pulseb) lt half
  let falling = (pulsing[1,points-1] - pulsing[0,points-2]) gt 0.5
  let ending = (pulsing[0,points-2] - pulsing[1,points-1]) gt 0.5
  let edges = mean(rising) * (points - 1)
  let pulses = mean(falling) * (points - 1)

  * start-up, first S edge after S has been low for 1 ns since entry
  let dropping = (high[0,points-2] - high[1,points-1]) gt 0.5
  let start_ns = -1
  let period_ns = -1
  let discharge_pct = -1
  let recharge_ns = -1
  let refill_v = -1
  let previous = entry
  let k = 0
  while k < edges
    let next = rising * (after gt previous)
    if vecmax(next) < 0.5
      break
    end
    let candidate = after[points - 1 - vecmax(next * rank)]
    let fell = after[vecmax(dropping * (after lt candidate) * (points - 1 - rank))]
    if fell < entry
      let fell = entry
    end
    if candidate - fell > 1e-9
      let first = candidate
      let start_ns = (first - entry) * 1e9
      break
    end
    let previous = candidate
    let k = k + 1
  end

  * period over whole cycles from the second edge after start-up
  if start_ns > 0
    let window = rising * (after gt first)
    let cycles = mean(window) * (points - 1) - 1
    if cycles > 1
      let second = after[points - 1 - vecmax(window * rank)]
      let last = after[vecmax(window * (points - 1 - rank))]
      let period = (last - second) / cycles
      let period_ns = period * 1e9
      let inside = (after gt second) * (after le last)
      let low = ((active lt vl) + (v(xrefill.gate) lt half)) gt 0.5
      let recharge = mean(inside * low[1,points-1] * step) * (points - 1) / cycles
      let recharge_ns = recharge * 1e9
      let discharge_pct = 100 * (1 - recharge / period)
      let refill_v = vecmax(inside * store[1,points-1])
    end
  end

  * divider, MON toggles once per 8 S edges
  let mon_high = v(mon) gt half
  let toggle = abs(mon_high[1,points-1] - mon_high[0,points-2]) gt 0.5
  let mon_edges = mean(toggle) * (points - 1)
  let mon_ok = 1
  let mon_first = 0
  let i = 1
  let previous = 0
  let counted = 0
  while i <= mon_edges
    let next = toggle * (after gt previous)
    let t_mon = after[points - 1 - vecmax(next * rank)]
    let before = mean(rising * (after le t_mon)) * (points - 1)
    if i = 1
      let mon_first = before
    else
      if before - counted ne 8
        let mon_ok = 0
      end
    end
    let counted = before
    let previous = t_mon
    let i = i + 1
  end
  if mon_edges < 2
    let mon_ok = 0
  end

  echo "period_ns$tag = $&period_ns"
  echo "discharge_pct$tag = $&discharge_pct"
  echo "recharge_ns$tag = $&recharge_ns"
  echo "refill_v$tag = $&refill_v"
  echo "start_ns$tag = $&start_ns"
  echo "pulses$tag = $&pulses"
  echo "sensor_edges$tag = $&edges"
  echo "mon_edges$tag = $&mon_edges"
  echo "mon_first_edge$tag = $&mon_first"
  echo "mon_ok$tag = $&mon_ok"
  if $run = 1
    set base_period = "$&period"
  end
  if $run = 2
    let freq_drop_pct = 100 * (1 - $base_period / period)
    echo "freq_drop_pct = $&freq_drop_pct"
  end
end
.endc
.end
