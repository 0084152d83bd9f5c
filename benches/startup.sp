* colwear monitor start-up from three entry states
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

* both bitlines high
xhigh h_wl0 h_wl1 h_wl2 h_wl3 h_wl4 h_wl5 h_wl6 h_wl7 h_wl8 h_wl9 h_wl10 h_wl11 h_wl12 h_wl13 h_wl14 h_wl15 preb wen sae d h_tmen h_men h_q h_mon vdd vddp 0 column
vh_wl0 h_wl0_s 0 0
rh_wl0 h_wl0_s h_wl0 200
ch_wl0 h_wl0 0 120f
vh_wl1 h_wl1_s 0 0
rh_wl1 h_wl1_s h_wl1 200
ch_wl1 h_wl1 0 120f
vh_wl2 h_wl2_s 0 0
rh_wl2 h_wl2_s h_wl2 200
ch_wl2 h_wl2 0 120f
vh_wl3 h_wl3_s 0 pwl(0 0 2n 0 2.1n {vdd})
rh_wl3 h_wl3_s h_wl3 200
ch_wl3 h_wl3 0 120f
vh_wl4 h_wl4_s 0 0
rh_wl4 h_wl4_s h_wl4 200
ch_wl4 h_wl4 0 120f
vh_wl5 h_wl5_s 0 0
rh_wl5 h_wl5_s h_wl5 200
ch_wl5 h_wl5 0 120f
vh_wl6 h_wl6_s 0 0
rh_wl6 h_wl6_s h_wl6 200
ch_wl6 h_wl6 0 120f
vh_wl7 h_wl7_s 0 0
rh_wl7 h_wl7_s h_wl7 200
ch_wl7 h_wl7 0 120f
vh_wl8 h_wl8_s 0 0
rh_wl8 h_wl8_s h_wl8 200
ch_wl8 h_wl8 0 120f
vh_wl9 h_wl9_s 0 0
rh_wl9 h_wl9_s h_wl9 200
ch_wl9 h_wl9 0 120f
vh_wl10 h_wl10_s 0 0
rh_wl10 h_wl10_s h_wl10 200
ch_wl10 h_wl10 0 120f
vh_wl11 h_wl11_s 0 0
rh_wl11 h_wl11_s h_wl11 200
ch_wl11 h_wl11 0 120f
vh_wl12 h_wl12_s 0 0
rh_wl12 h_wl12_s h_wl12 200
ch_wl12 h_wl12 0 120f
vh_wl13 h_wl13_s 0 0
rh_wl13 h_wl13_s h_wl13 200
ch_wl13 h_wl13 0 120f
vh_wl14 h_wl14_s 0 0
rh_wl14 h_wl14_s h_wl14 200
ch_wl14 h_wl14 0 120f
vh_wl15 h_wl15_s 0 0
rh_wl15 h_wl15_s h_wl15 200
ch_wl15 h_wl15 0 120f
vh_tmen h_tmen_s 0 pwl(0 0 2n 0 2.1n {vdd})
rh_tmen h_tmen_s h_tmen 200
vh_men h_men_s 0 pwl(0 0 2n 0 2.1n {vdd})
rh_men h_men_s h_men 200
ch_q h_q 0 10f
xh_monff 0 h_mon 0 0 vdd vdd h_monq sky130_fd_sc_hd__dfxtp_1
.ic v(xhigh.xr0.q)={0*vdd} v(xhigh.xr0.qb)={1*vdd} v(xhigh.xr1.q)={0*vdd} v(xhigh.xr1.qb)={1*vdd} v(xhigh.xr2.q)={0*vdd} v(xhigh.xr2.qb)={1*vdd} v(xhigh.xr3.q)={0*vdd} v(xhigh.xr3.qb)={1*vdd}
.ic v(xhigh.xr4.q)={0*vdd} v(xhigh.xr4.qb)={1*vdd} v(xhigh.xr5.q)={0*vdd} v(xhigh.xr5.qb)={1*vdd} v(xhigh.xr6.q)={0*vdd} v(xhigh.xr6.qb)={1*vdd} v(xhigh.xr7.q)={0*vdd} v(xhigh.xr7.qb)={1*vdd}
.ic v(xhigh.xr8.q)={0*vdd} v(xhigh.xr8.qb)={1*vdd} v(xhigh.xr9.q)={0*vdd} v(xhigh.xr9.qb)={1*vdd} v(xhigh.xr10.q)={0*vdd} v(xhigh.xr10.qb)={1*vdd} v(xhigh.xr11.q)={0*vdd} v(xhigh.xr11.qb)={1*vdd}
.ic v(xhigh.xr12.q)={0*vdd} v(xhigh.xr12.qb)={1*vdd} v(xhigh.xr13.q)={0*vdd} v(xhigh.xr13.qb)={1*vdd} v(xhigh.xr14.q)={0*vdd} v(xhigh.xr14.qb)={1*vdd} v(xhigh.xr15.q)={0*vdd} v(xhigh.xr15.qb)={1*vdd}

* bitline left low by a write of 0
xlow l_wl0 l_wl1 l_wl2 l_wl3 l_wl4 l_wl5 l_wl6 l_wl7 l_wl8 l_wl9 l_wl10 l_wl11 l_wl12 l_wl13 l_wl14 l_wl15 preb wen sae d l_tmen l_men l_q l_mon vdd vddp 0 column
vl_wl0 l_wl0_s 0 0
rl_wl0 l_wl0_s l_wl0 200
cl_wl0 l_wl0 0 120f
vl_wl1 l_wl1_s 0 0
rl_wl1 l_wl1_s l_wl1 200
cl_wl1 l_wl1 0 120f
vl_wl2 l_wl2_s 0 0
rl_wl2 l_wl2_s l_wl2 200
cl_wl2 l_wl2 0 120f
vl_wl3 l_wl3_s 0 pwl(0 0 2n 0 2.1n {vdd})
rl_wl3 l_wl3_s l_wl3 200
cl_wl3 l_wl3 0 120f
vl_wl4 l_wl4_s 0 0
rl_wl4 l_wl4_s l_wl4 200
cl_wl4 l_wl4 0 120f
vl_wl5 l_wl5_s 0 0
rl_wl5 l_wl5_s l_wl5 200
cl_wl5 l_wl5 0 120f
vl_wl6 l_wl6_s 0 0
rl_wl6 l_wl6_s l_wl6 200
cl_wl6 l_wl6 0 120f
vl_wl7 l_wl7_s 0 0
rl_wl7 l_wl7_s l_wl7 200
cl_wl7 l_wl7 0 120f
vl_wl8 l_wl8_s 0 0
rl_wl8 l_wl8_s l_wl8 200
cl_wl8 l_wl8 0 120f
vl_wl9 l_wl9_s 0 0
rl_wl9 l_wl9_s l_wl9 200
cl_wl9 l_wl9 0 120f
vl_wl10 l_wl10_s 0 0
rl_wl10 l_wl10_s l_wl10 200
cl_wl10 l_wl10 0 120f
vl_wl11 l_wl11_s 0 0
rl_wl11 l_wl11_s l_wl11 200
cl_wl11 l_wl11 0 120f
vl_wl12 l_wl12_s 0 0
rl_wl12 l_wl12_s l_wl12 200
cl_wl12 l_wl12 0 120f
vl_wl13 l_wl13_s 0 0
rl_wl13 l_wl13_s l_wl13 200
cl_wl13 l_wl13 0 120f
vl_wl14 l_wl14_s 0 0
rl_wl14 l_wl14_s l_wl14 200
cl_wl14 l_wl14 0 120f
vl_wl15 l_wl15_s 0 0
rl_wl15 l_wl15_s l_wl15 200
cl_wl15 l_wl15 0 120f
vl_tmen l_tmen_s 0 pwl(0 0 2n 0 2.1n {vdd})
rl_tmen l_tmen_s l_tmen 200
vl_men l_men_s 0 pwl(0 0 2n 0 2.1n {vdd})
rl_men l_men_s l_men 200
cl_q l_q 0 10f
xl_monff 0 l_mon 0 0 vdd vdd l_monq sky130_fd_sc_hd__dfxtp_1
.ic v(xlow.xr0.q)={0*vdd} v(xlow.xr0.qb)={1*vdd} v(xlow.xr1.q)={0*vdd} v(xlow.xr1.qb)={1*vdd} v(xlow.xr2.q)={0*vdd} v(xlow.xr2.qb)={1*vdd} v(xlow.xr3.q)={0*vdd} v(xlow.xr3.qb)={1*vdd}
.ic v(xlow.xr4.q)={0*vdd} v(xlow.xr4.qb)={1*vdd} v(xlow.xr5.q)={0*vdd} v(xlow.xr5.qb)={1*vdd} v(xlow.xr6.q)={0*vdd} v(xlow.xr6.qb)={1*vdd} v(xlow.xr7.q)={0*vdd} v(xlow.xr7.qb)={1*vdd}
.ic v(xlow.xr8.q)={0*vdd} v(xlow.xr8.qb)={1*vdd} v(xlow.xr9.q)={0*vdd} v(xlow.xr9.qb)={1*vdd} v(xlow.xr10.q)={0*vdd} v(xlow.xr10.qb)={1*vdd} v(xlow.xr11.q)={0*vdd} v(xlow.xr11.qb)={1*vdd}
.ic v(xlow.xr12.q)={0*vdd} v(xlow.xr12.qb)={1*vdd} v(xlow.xr13.q)={0*vdd} v(xlow.xr13.qb)={1*vdd} v(xlow.xr14.q)={0*vdd} v(xlow.xr14.qb)={1*vdd} v(xlow.xr15.q)={0*vdd} v(xlow.xr15.qb)={1*vdd}

* monitor capacitors at 0 V
xempty e_wl0 e_wl1 e_wl2 e_wl3 e_wl4 e_wl5 e_wl6 e_wl7 e_wl8 e_wl9 e_wl10 e_wl11 e_wl12 e_wl13 e_wl14 e_wl15 preb wen sae d e_tmen e_men e_q e_mon vdd vddp 0 column
ve_wl0 e_wl0_s 0 0
re_wl0 e_wl0_s e_wl0 200
ce_wl0 e_wl0 0 120f
ve_wl1 e_wl1_s 0 0
re_wl1 e_wl1_s e_wl1 200
ce_wl1 e_wl1 0 120f
ve_wl2 e_wl2_s 0 0
re_wl2 e_wl2_s e_wl2 200
ce_wl2 e_wl2 0 120f
ve_wl3 e_wl3_s 0 pwl(0 0 2n 0 2.1n {vdd})
re_wl3 e_wl3_s e_wl3 200
ce_wl3 e_wl3 0 120f
ve_wl4 e_wl4_s 0 0
re_wl4 e_wl4_s e_wl4 200
ce_wl4 e_wl4 0 120f
ve_wl5 e_wl5_s 0 0
re_wl5 e_wl5_s e_wl5 200
ce_wl5 e_wl5 0 120f
ve_wl6 e_wl6_s 0 0
re_wl6 e_wl6_s e_wl6 200
ce_wl6 e_wl6 0 120f
ve_wl7 e_wl7_s 0 0
re_wl7 e_wl7_s e_wl7 200
ce_wl7 e_wl7 0 120f
ve_wl8 e_wl8_s 0 0
re_wl8 e_wl8_s e_wl8 200
ce_wl8 e_wl8 0 120f
ve_wl9 e_wl9_s 0 0
re_wl9 e_wl9_s e_wl9 200
ce_wl9 e_wl9 0 120f
ve_wl10 e_wl10_s 0 0
re_wl10 e_wl10_s e_wl10 200
ce_wl10 e_wl10 0 120f
ve_wl11 e_wl11_s 0 0
re_wl11 e_wl11_s e_wl11 200
ce_wl11 e_wl11 0 120f
ve_wl12 e_wl12_s 0 0
re_wl12 e_wl12_s e_wl12 200
ce_wl12 e_wl12 0 120f
ve_wl13 e_wl13_s 0 0
re_wl13 e_wl13_s e_wl13 200
ce_wl13 e_wl13 0 120f
ve_wl14 e_wl14_s 0 0
re_wl14 e_wl14_s e_wl14 200
ce_wl14 e_wl14 0 120f
ve_wl15 e_wl15_s 0 0
re_wl15 e_wl15_s e_wl15 200
ce_wl15 e_wl15 0 120f
ve_tmen e_tmen_s 0 pwl(0 0 2n 0 2.1n {vdd})
re_tmen e_tmen_s e_tmen 200
ve_men e_men_s 0 pwl(0 0 2n 0 2.1n {vdd})
re_men e_men_s e_men 200
ce_q e_q 0 10f
xe_monff 0 e_mon 0 0 vdd vdd e_monq sky130_fd_sc_hd__dfxtp_1
.ic v(xempty.xr0.q)={0*vdd} v(xempty.xr0.qb)={1*vdd} v(xempty.xr1.q)={0*vdd} v(xempty.xr1.qb)={1*vdd} v(xempty.xr2.q)={0*vdd} v(xempty.xr2.qb)={1*vdd} v(xempty.xr3.q)={0*vdd} v(xempty.xr3.qb)={1*vdd}
.ic v(xempty.xr4.q)={0*vdd} v(xempty.xr4.qb)={1*vdd} v(xempty.xr5.q)={0*vdd} v(xempty.xr5.qb)={1*vdd} v(xempty.xr6.q)={0*vdd} v(xempty.xr6.qb)={1*vdd} v(xempty.xr7.q)={0*vdd} v(xempty.xr7.qb)={1*vdd}
.ic v(xempty.xr8.q)={0*vdd} v(xempty.xr8.qb)={1*vdd} v(xempty.xr9.q)={0*vdd} v(xempty.xr9.qb)={1*vdd} v(xempty.xr10.q)={0*vdd} v(xempty.xr10.qb)={1*vdd} v(xempty.xr11.q)={0*vdd} v(xempty.xr11.qb)={1*vdd}
.ic v(xempty.xr12.q)={0*vdd} v(xempty.xr12.qb)={1*vdd} v(xempty.xr13.q)={0*vdd} v(xempty.xr13.qb)={1*vdd} v(xempty.xr14.q)={0*vdd} v(xempty.xr14.qb)={1*vdd} v(xempty.xr15.q)={0*vdd} v(xempty.xr15.qb)={1*vdd}
.ic v(xhigh.bl)={vdd} v(xhigh.blb)={vdd} v(xhigh.xmc.ctop)={vdd} v(xhigh.xmcb.ctop)={vdd}
.ic v(xlow.bl)=0 v(xlow.blb)={vdd} v(xlow.xmc.ctop)={vdd} v(xlow.xmcb.ctop)={vdd}
.ic v(xempty.bl)={vdd} v(xempty.blb)={vdd} v(xempty.xmc.ctop)=0 v(xempty.xmcb.ctop)=0

.options klu bypass=1
.save v(vdd) v(h_tmen) v(xhigh.s) v(xlow.s) v(xempty.s)
.tran 0.05n 100n

.control
set num_threads=1
run
let half = v(vdd)[0]/2
meas tran tentry when v(h_tmen)=half rise=1
meas tran sentry find v(xhigh.s) at=tentry
let tlow = tentry
if sentry gt half
  meas tran tlow when v(xhigh.s)=half fall=1 from=tentry
end
let tstart = 1
meas tran tstart when v(xhigh.s)=half rise=1 from=tlow
let start_ns = (tstart - tentry)*1e9
echo "start_ns = $&start_ns"
meas tran tentry when v(h_tmen)=half rise=1
meas tran sentry find v(xlow.s) at=tentry
let tlow = tentry
if sentry gt half
  meas tran tlow when v(xlow.s)=half fall=1 from=tentry
end
let tstart = 1
meas tran tstart when v(xlow.s)=half rise=1 from=tlow
let start_ns = (tstart - tentry)*1e9
echo "start_ns = $&start_ns"
meas tran tentry when v(h_tmen)=half rise=1
meas tran sentry find v(xempty.s) at=tentry
let tlow = tentry
if sentry gt half
  meas tran tlow when v(xempty.s)=half fall=1 from=tentry
end
let tstart = 1
meas tran tstart when v(xempty.s)=half rise=1 from=tlow
let start_ns = (tstart - tentry)*1e9
echo "start_ns = $&start_ns"
.endc
.end
