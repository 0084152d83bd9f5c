* colwear separation of a cell with a 100 mV access shift on each side from the healthy cells of its column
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
* each word line in turn for 45 ns while the loop runs, 60 ns for word 8
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae d tmen men q mon vdd vddp 0 column
vwl0 wl0_s 0 pwl(0 0 2n 0 2.1n {vdd} 47n {vdd} 47.1n 0)
rwl0 wl0_s wl0 200
cwl0 wl0 0 120f
vwl1 wl1_s 0 pwl(0 0 47n 0 47.1n {vdd} 92n {vdd} 92.1n 0)
rwl1 wl1_s wl1 200
cwl1 wl1 0 120f
vwl2 wl2_s 0 pwl(0 0 92n 0 92.1n {vdd} 137n {vdd} 137.1n 0)
rwl2 wl2_s wl2 200
cwl2 wl2 0 120f
vwl3 wl3_s 0 pwl(0 0 137n 0 137.1n {vdd} 182n {vdd} 182.1n 0)
rwl3 wl3_s wl3 200
cwl3 wl3 0 120f
vwl4 wl4_s 0 pwl(0 0 182n 0 182.1n {vdd} 227n {vdd} 227.1n 0)
rwl4 wl4_s wl4 200
cwl4 wl4 0 120f
vwl5 wl5_s 0 pwl(0 0 227n 0 227.1n {vdd} 272n {vdd} 272.1n 0)
rwl5 wl5_s wl5 200
cwl5 wl5 0 120f
vwl6 wl6_s 0 pwl(0 0 272n 0 272.1n {vdd} 317n {vdd} 317.1n 0)
rwl6 wl6_s wl6 200
cwl6 wl6 0 120f
vwl7 wl7_s 0 pwl(0 0 317n 0 317.1n {vdd} 362n {vdd} 362.1n 0)
rwl7 wl7_s wl7 200
cwl7 wl7 0 120f
vwl8 wl8_s 0 pwl(0 0 362n 0 362.1n {vdd} 422n {vdd} 422.1n 0)
rwl8 wl8_s wl8 200
cwl8 wl8 0 120f
vwl9 wl9_s 0 pwl(0 0 422n 0 422.1n {vdd} 467n {vdd} 467.1n 0)
rwl9 wl9_s wl9 200
cwl9 wl9 0 120f
vwl10 wl10_s 0 pwl(0 0 467n 0 467.1n {vdd} 512n {vdd} 512.1n 0)
rwl10 wl10_s wl10 200
cwl10 wl10 0 120f
vwl11 wl11_s 0 pwl(0 0 512n 0 512.1n {vdd} 557n {vdd} 557.1n 0)
rwl11 wl11_s wl11 200
cwl11 wl11 0 120f
vwl12 wl12_s 0 pwl(0 0 557n 0 557.1n {vdd} 602n {vdd} 602.1n 0)
rwl12 wl12_s wl12 200
cwl12 wl12 0 120f
vwl13 wl13_s 0 pwl(0 0 602n 0 602.1n {vdd} 647n {vdd} 647.1n 0)
rwl13 wl13_s wl13 200
cwl13 wl13 0 120f
vwl14 wl14_s 0 pwl(0 0 647n 0 647.1n {vdd} 692n {vdd} 692.1n 0)
rwl14 wl14_s wl14 200
cwl14 wl14 0 120f
vwl15 wl15_s 0 pwl(0 0 692n 0 692.1n {vdd} 737n {vdd} 737.1n 0)
rwl15 wl15_s wl15 200
cwl15 wl15 0 120f
vtmen tmen_s 0 pwl(0 0 2n 0 2.1n {vdd})
rtmen tmen_s tmen 200
vmen men_s 0 pwl(0 0 2n 0 2.1n {vdd})
rmen men_s men 200
cq q 0 10f
xmonff 0 mon 0 0 vdd vdd monq sky130_fd_sc_hd__dfxtp_1

* words 0 to 7 hold 0 and discharge BL, words 8 to 15 hold 1 and discharge BLB
.ic v(xdut.xr0.q)={0*vdd} v(xdut.xr0.qb)={1*vdd} v(xdut.xr1.q)={0*vdd} v(xdut.xr1.qb)={1*vdd} v(xdut.xr2.q)={0*vdd} v(xdut.xr2.qb)={1*vdd} v(xdut.xr3.q)={0*vdd} v(xdut.xr3.qb)={1*vdd}
.ic v(xdut.xr4.q)={0*vdd} v(xdut.xr4.qb)={1*vdd} v(xdut.xr5.q)={0*vdd} v(xdut.xr5.qb)={1*vdd} v(xdut.xr6.q)={0*vdd} v(xdut.xr6.qb)={1*vdd} v(xdut.xr7.q)={0*vdd} v(xdut.xr7.qb)={1*vdd}
.ic v(xdut.xr8.q)={1*vdd} v(xdut.xr8.qb)={0*vdd} v(xdut.xr9.q)={1*vdd} v(xdut.xr9.qb)={0*vdd} v(xdut.xr10.q)={1*vdd} v(xdut.xr10.qb)={0*vdd} v(xdut.xr11.q)={1*vdd} v(xdut.xr11.qb)={0*vdd}
.ic v(xdut.xr12.q)={1*vdd} v(xdut.xr12.qb)={0*vdd} v(xdut.xr13.q)={1*vdd} v(xdut.xr13.qb)={0*vdd} v(xdut.xr14.q)={1*vdd} v(xdut.xr14.qb)={0*vdd} v(xdut.xr15.q)={1*vdd} v(xdut.xr15.qb)={0*vdd}
.nodeset v(xdut.xr0.q)={0*vdd} v(xdut.xr0.qb)={1*vdd} v(xdut.xr1.q)={0*vdd} v(xdut.xr1.qb)={1*vdd} v(xdut.xr2.q)={0*vdd} v(xdut.xr2.qb)={1*vdd} v(xdut.xr3.q)={0*vdd} v(xdut.xr3.qb)={1*vdd}
.nodeset v(xdut.xr4.q)={0*vdd} v(xdut.xr4.qb)={1*vdd} v(xdut.xr5.q)={0*vdd} v(xdut.xr5.qb)={1*vdd} v(xdut.xr6.q)={0*vdd} v(xdut.xr6.qb)={1*vdd} v(xdut.xr7.q)={0*vdd} v(xdut.xr7.qb)={1*vdd}
.nodeset v(xdut.xr8.q)={1*vdd} v(xdut.xr8.qb)={0*vdd} v(xdut.xr9.q)={1*vdd} v(xdut.xr9.qb)={0*vdd} v(xdut.xr10.q)={1*vdd} v(xdut.xr10.qb)={0*vdd} v(xdut.xr11.q)={1*vdd} v(xdut.xr11.qb)={0*vdd}
.nodeset v(xdut.xr12.q)={1*vdd} v(xdut.xr12.qb)={0*vdd} v(xdut.xr13.q)={1*vdd} v(xdut.xr13.qb)={0*vdd} v(xdut.xr14.q)={1*vdd} v(xdut.xr14.qb)={0*vdd} v(xdut.xr15.q)={1*vdd} v(xdut.xr15.qb)={0*vdd}
.ic v(xdut.bl)={vdd} v(xdut.blb)={vdd}

* bypass off: with it the least separation at tt read 4.05 sigma against 3.31 without
.options klu bypass=0
.save v(vdd) v(xdut.s)
.tran 0.05n 723n

.control
set num_threads=1

* thresholds are read 20 ps into a run with the precharge on, so the shifted devices see one bias
op
let supply = v(vdd)
set supply = "$&supply"
alter vpreb dc = 0
tran 10p 20p
let bl_vth0 = @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[vth]
let blb_vth0 = @m.xdut.xr12.xm2.msky130_fd_pr__nfet_01v8[vth]
let bl_old = @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto]
let blb_old = @m.xdut.xr12.xm2.msky130_fd_pr__nfet_01v8[delvto]
set bl_vth0 = "$&bl_vth0"
set blb_vth0 = "$&blb_vth0"
set bl_old = "$&bl_old"
set blb_old = "$&blb_old"
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = $bl_old + 0.1
alter @m.xdut.xr12.xm2.msky130_fd_pr__nfet_01v8[delvto] = $blb_old + 0.1
tran 10p 20p
let bl_shift = (@m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[vth] - $bl_vth0)*1000
let blb_shift = (@m.xdut.xr12.xm2.msky130_fd_pr__nfet_01v8[vth] - $blb_vth0)*1000
let vth_shift_mv = (abs(bl_shift - 100) gt abs(blb_shift - 100)) ? bl_shift : blb_shift
echo "vth_shift_bl_mv = $&bl_shift"
echo "vth_shift_blb_mv = $&blb_shift"
echo "vth_shift_mv = $&vth_shift_mv"
alter vpreb dc = $supply
echo "shifted_word_bl = 3"
echo "shifted_word_blb = 12"

* one transient, each word measured over the first whole period after its word line rises
* word 8 is the first to discharge BLB, which starts from VDDP rather than the refilled level, and its
* first sensor edge can still be the last trip of BL, so it is timed from its second edge
tran 0.1n 738n
let half = v(vdd)[0]/2
let begin = 2e-9
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let span = 45e-9
  set first = 1
  set second = 2
  set side = bl
  if $word gt 7
    set side = blb
  end
  if $word eq 8
    let span = 60e-9
    set first = 2
    set second = 3
  end
  let end = begin + span
  meas tran ta when v(xdut.s)=half rise=$first from=$&begin
  meas tran tb when v(xdut.s)=half rise=$second from=$&begin
  let period_ns = (tb - ta)*1e9
  if tb gt end
    let period_ns = -1
  end
  echo "cell_period_ns $word $side = $&period_ns"
  let begin = end
end
.endc
.end
