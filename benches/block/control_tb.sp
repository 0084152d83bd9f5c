* control and row decoder, access sequence

.include $ROOT/build/cells/inv.spice
.include $ROOT/build/cells/inv4.spice
.include $ROOT/build/cells/inv16.spice
.include $ROOT/build/cells/inv_low.spice
.include $ROOT/build/cells/nand2.spice
.include $ROOT/build/cells/nand3.spice
.include $ROOT/build/cells/nor2.spice
.include $ROOT/build/cells/mux2.spice
.include $ROOT/build/cells/dffr.spice
.include $ROOT/build/cells/dff_rep.spice
.include $ROOT/build/cells/dlatch.spice
.include $ROOT/build/cells/wl_driver.spice
.include $ROOT/build/cells/wl_clamp.spice
.include $ROOT/build/cells/wl_load.spice
.include $ROOT/build/cells/bitcell.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/rowdec.spice

* supplies, control and decoder apart to split the energy
vctl vddc 0 {vdd}
vdec vddr 0 {vdd}
vaon vdda 0 {vdd}

* clock parked high until 40 ns, rising edges from 50 ns every 20 ns
vclk clks 0 pulse({vdd} 0 40n 100p 100p 9.9n 20n)
rclk clks clk 100
vrdy rdys 0 pwl(0 0 55n 0 55.1n {vdd})
rrdy rdys ready 100

* inputs change on the falling clock
va0 a0s 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 120n 0 120.1n {vdd} 240n {vdd} 240.1n 0)
va1 a1s 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 240n 0 240.1n {vdd})
va2 a2s 0 pwl(0 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0)
va3 a3s 0 pwl(0 0 160n 0 160.1n {vdd} 240n {vdd} 240.1n 0)
vwe wes 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vtm tms 0 pwl(0 0 140n 0 140.1n {vdd} 200n {vdd} 200.1n 0)
vmcap mcaps 0 pwl(0 0 140n 0 140.1n {vdd} 200n {vdd} 200.1n 0)
vda das 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vdb dbs 0 pwl(0 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0)
ra0 a0s a0 100
ra1 a1s a1 100
ra2 a2s a2 100
ra3 a3s a3 100
rwe wes we 100
rtm tms tm 100
rmcap mcaps mcap 100
rd0 das d0 100
rd1 dbs d1 100
rd2 das d2 100
rd3 dbs d3 100
rd4 dbs d4 100
rd5 das d5 100
rd6 dbs d6 100
rd7 das d7 100
rd8 das d8 100
rd9 dbs d9 100
rd10 das d10 100
rd11 dbs d11 100
rd12 dbs d12 100
rd13 das d13 100
rd14 dbs d14 100
rd15 das d15 100

xc clk a0 a1 a2 a3 we tm mcap d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ready aq0 aq1 aq2 aq3 wlen preb wen sae tmen men aen dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vddc 0 control
xr aq0 aq1 aq2 aq3 wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddr 0 rowdec
xclamp ready aen clamp vdda 0 nand2

* word lines, 130 fF each
cwl0 wl0 0 130f
cwl1 wl1 0 130f
cwl2 wl2 0 130f
cwl3 wl3 0 130f
cwl4 wl4 0 130f
cwl5 wl5 0 130f
cwl6 wl6 0 130f
cwl7 wl7 0 130f
cwl8 wl8 0 130f
cwl9 wl9 0 130f
cwl10 wl10 0 130f
cwl11 wl11 0 130f
cwl12 wl12 0 130f
cwl13 wl13 0 130f
cwl14 wl14 0 130f
cwl15 wl15 0 130f

* column loads, 16 times the input capacitance of benches/block/column_inputs.sp plus 20 fF of wire
cpreb preb 0 57f
cwen wen 0 97f
csae sae 0 191f
ctmen tmen 0 81f
cmen men 0 44f
cdq0 dq0 0 9.5f
cdq1 dq1 0 9.5f
cdq2 dq2 0 9.5f
cdq3 dq3 0 9.5f
cdq4 dq4 0 9.5f
cdq5 dq5 0 9.5f
cdq6 dq6 0 9.5f
cdq7 dq7 0 9.5f
cdq8 dq8 0 9.5f
cdq9 dq9 0 9.5f
cdq10 dq10 0 9.5f
cdq11 dq11 0 9.5f
cdq12 dq12 0 9.5f
cdq13 dq13 0 9.5f
cdq14 dq14 0 9.5f
cdq15 dq15 0 9.5f

* one cell on word 9 storing 0 into 30 fF bitlines, to see the split at SAE
xcell bl blb wl9 vdda 0 bitcell
cbl bl 0 30f
cblb blb 0 30f

* AEN forced to 1 with READY low, the clear must take it down. The operating point then has a word line up
* when the replica flop starts set, so the word lines are checked from 1 ns on.
.ic v(aen)={vdd} v(xc.xaen.s)=0 v(xc.xaen.sn)={vdd} v(bl)={vdd} v(blb)={vdd} v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
save v(clk) v(aen) v(wlen) v(preb) v(wen) v(sae) v(tmen) v(men) v(dq0) v(dq1) v(aq3) v(bl) v(blb) v(xc.wlrep) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) i(vctl) i(vdec) i(vaon)
tran 10p 270n
let hi = 0.8 * v(clk)[0]
let lo = 0.2
let half = 0.5 * v(clk)[0]
let tenth = 0.1 * v(clk)[0]
let failures = 0

* parked clock, READY low
meas tran aen_parked find v(aen) at=38n
let failures = failures + (aen_parked gt lo)
let wl_early_max = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak max v(wl$k) from=1n to=70n
  if peak gt wl_early_max
    let wl_early_max = peak
  end
end
let failures = failures + (wl_early_max gt lo)

* previous row in the first 2 ns after each rising clock
let wl_prev_peak_v = 0
meas tran prev0 max v(wl1) from=89.5n to=92n
if prev0 gt wl_prev_peak_v
  let wl_prev_peak_v = prev0
end
meas tran prev1 max v(wl2) from=129.5n to=132n
if prev1 gt wl_prev_peak_v
  let wl_prev_peak_v = prev1
end
meas tran prev2 max v(wl1) from=149.5n to=152n
if prev2 gt wl_prev_peak_v
  let wl_prev_peak_v = prev2
end
meas tran prev3 max v(wl5) from=229.5n to=232n
if prev3 gt wl_prev_peak_v
  let wl_prev_peak_v = prev3
end
meas tran prev4 max v(wl9) from=249.5n to=252n
if prev4 gt wl_prev_peak_v
  let wl_prev_peak_v = prev4
end
let failures = failures + (wl_prev_peak_v gt lo)

* access timing, writes at e1 e2, reads at e3 e4 e9 e10
* a read ends its word line at SAE, before CLK falls, so each fall is found from the rising edge
let clk_to_wl_ns = 0
let clk_to_sae_ns = 0
let wl_to_sae_ns = 1
let preb_lead_ns = 1
let preb_lag_ns = 1
meas tran tc_w1 when v(clk)=half rise=1 td=69n
meas tran tw_w1 when v(wl1)=half rise=1 td=69n
meas tran tw10_w1 when v(wl1)=tenth rise=1 td=69n
meas tran tp_w1 when v(preb)=half rise=1 td=69n
meas tran tf10_w1 when v(wl1)=tenth fall=1 td=69n
meas tran tpf_w1 when v(preb)=half fall=1 td=79n
let d = (tw_w1 - tc_w1) * 1e9
if d gt clk_to_wl_ns
  let clk_to_wl_ns = d
end
let d = (tw10_w1 - tp_w1) * 1e9
if d lt preb_lead_ns
  let preb_lead_ns = d
end
let d = (tpf_w1 - tf10_w1) * 1e9
if d lt preb_lag_ns
  let preb_lag_ns = d
end
meas tran wen_w1 max v(wen) from=70n to=80n
meas tran sae_w1 max v(sae) from=70n to=82n
let failures = failures + (wen_w1 lt hi) + (sae_w1 gt lo)
meas tran tc_w2 when v(clk)=half rise=1 td=89n
meas tran tw_w2 when v(wl2)=half rise=1 td=89n
meas tran tw10_w2 when v(wl2)=tenth rise=1 td=89n
meas tran tp_w2 when v(preb)=half rise=1 td=89n
meas tran tf10_w2 when v(wl2)=tenth fall=1 td=89n
meas tran tpf_w2 when v(preb)=half fall=1 td=99n
let d = (tw_w2 - tc_w2) * 1e9
if d gt clk_to_wl_ns
  let clk_to_wl_ns = d
end
let d = (tw10_w2 - tp_w2) * 1e9
if d lt preb_lead_ns
  let preb_lead_ns = d
end
let d = (tpf_w2 - tf10_w2) * 1e9
if d lt preb_lag_ns
  let preb_lag_ns = d
end
meas tran wen_w2 max v(wen) from=90n to=100n
meas tran sae_w2 max v(sae) from=90n to=102n
let failures = failures + (wen_w2 lt hi) + (sae_w2 gt lo)
meas tran tc_r3 when v(clk)=half rise=1 td=109n
meas tran tw_r3 when v(wl2)=half rise=1 td=109n
meas tran tw10_r3 when v(wl2)=tenth rise=1 td=109n
meas tran tp_r3 when v(preb)=half rise=1 td=109n
meas tran tf10_r3 when v(wl2)=tenth fall=1 td=109n
meas tran tpf_r3 when v(preb)=half fall=1 td=119n
let d = (tw_r3 - tc_r3) * 1e9
if d gt clk_to_wl_ns
  let clk_to_wl_ns = d
end
let d = (tw10_r3 - tp_r3) * 1e9
if d lt preb_lead_ns
  let preb_lead_ns = d
end
let d = (tpf_r3 - tf10_r3) * 1e9
if d lt preb_lag_ns
  let preb_lag_ns = d
end
meas tran ts_r3 when v(sae)=half rise=1 td=109n
meas tran sae_r3 max v(sae) from=110n to=120n
meas tran wen_r3 max v(wen) from=110n to=122n
let failures = failures + (wen_r3 gt lo) + (sae_r3 lt hi)
let d = (ts_r3 - tc_r3) * 1e9
if d gt clk_to_sae_ns
  let clk_to_sae_ns = d
end
let d = (ts_r3 - tw_r3) * 1e9
if d lt wl_to_sae_ns
  let wl_to_sae_ns = d
end
meas tran tc_r4 when v(clk)=half rise=1 td=129n
meas tran tw_r4 when v(wl1)=half rise=1 td=129n
meas tran tw10_r4 when v(wl1)=tenth rise=1 td=129n
meas tran tp_r4 when v(preb)=half rise=1 td=129n
meas tran tf10_r4 when v(wl1)=tenth fall=1 td=129n
meas tran tpf_r4 when v(preb)=half fall=1 td=139n
let d = (tw_r4 - tc_r4) * 1e9
if d gt clk_to_wl_ns
  let clk_to_wl_ns = d
end
let d = (tw10_r4 - tp_r4) * 1e9
if d lt preb_lead_ns
  let preb_lead_ns = d
end
let d = (tpf_r4 - tf10_r4) * 1e9
if d lt preb_lag_ns
  let preb_lag_ns = d
end
meas tran ts_r4 when v(sae)=half rise=1 td=129n
meas tran sae_r4 max v(sae) from=130n to=140n
meas tran wen_r4 max v(wen) from=130n to=142n
let failures = failures + (wen_r4 gt lo) + (sae_r4 lt hi)
let d = (ts_r4 - tc_r4) * 1e9
if d gt clk_to_sae_ns
  let clk_to_sae_ns = d
end
let d = (ts_r4 - tw_r4) * 1e9
if d lt wl_to_sae_ns
  let wl_to_sae_ns = d
end
meas tran tc_r9 when v(clk)=half rise=1 td=229n
meas tran tw_r9 when v(wl9)=half rise=1 td=229n
meas tran tw10_r9 when v(wl9)=tenth rise=1 td=229n
meas tran tp_r9 when v(preb)=half rise=1 td=229n
meas tran tf10_r9 when v(wl9)=tenth fall=1 td=229n
meas tran tpf_r9 when v(preb)=half fall=1 td=239n
let d = (tw_r9 - tc_r9) * 1e9
if d gt clk_to_wl_ns
  let clk_to_wl_ns = d
end
let d = (tw10_r9 - tp_r9) * 1e9
if d lt preb_lead_ns
  let preb_lead_ns = d
end
let d = (tpf_r9 - tf10_r9) * 1e9
if d lt preb_lag_ns
  let preb_lag_ns = d
end
meas tran ts_r9 when v(sae)=half rise=1 td=229n
meas tran sae_r9 max v(sae) from=230n to=240n
meas tran wen_r9 max v(wen) from=230n to=242n
let failures = failures + (wen_r9 gt lo) + (sae_r9 lt hi)
let d = (ts_r9 - tc_r9) * 1e9
if d gt clk_to_sae_ns
  let clk_to_sae_ns = d
end
let d = (ts_r9 - tw_r9) * 1e9
if d lt wl_to_sae_ns
  let wl_to_sae_ns = d
end
meas tran tc_r10 when v(clk)=half rise=1 td=249n
meas tran tw_r10 when v(wl2)=half rise=1 td=249n
meas tran tw10_r10 when v(wl2)=tenth rise=1 td=249n
meas tran tp_r10 when v(preb)=half rise=1 td=249n
meas tran tf10_r10 when v(wl2)=tenth fall=1 td=249n
meas tran tpf_r10 when v(preb)=half fall=1 td=259n
let d = (tw_r10 - tc_r10) * 1e9
if d gt clk_to_wl_ns
  let clk_to_wl_ns = d
end
let d = (tw10_r10 - tp_r10) * 1e9
if d lt preb_lead_ns
  let preb_lead_ns = d
end
let d = (tpf_r10 - tf10_r10) * 1e9
if d lt preb_lag_ns
  let preb_lag_ns = d
end
meas tran ts_r10 when v(sae)=half rise=1 td=249n
meas tran sae_r10 max v(sae) from=250n to=260n
meas tran wen_r10 max v(wen) from=250n to=262n
let failures = failures + (wen_r10 gt lo) + (sae_r10 lt hi)
let d = (ts_r10 - tc_r10) * 1e9
if d gt clk_to_sae_ns
  let clk_to_sae_ns = d
end
let d = (ts_r10 - tw_r10) * 1e9
if d lt wl_to_sae_ns
  let wl_to_sae_ns = d
end
let failures = failures + (preb_lead_ns lt 0) + (preb_lag_ns lt 0)

* write data registered
meas tran dq0_w1 find v(dq0) at=75n
meas tran dq1_w1 find v(dq1) at=75n
meas tran dq0_w2 find v(dq0) at=95n
meas tran dq1_w2 find v(dq1) at=95n
let failures = failures + (dq0_w1 lt hi) + (dq1_w1 gt lo) + (dq0_w2 gt lo) + (dq1_w2 lt hi)

* test mode on word 5, A stepped to 9 while TM stays high
meas tran tm_wl_min min v(wl5) from=153n to=210n
meas tran tm_other_max max v(wl9) from=150n to=230n
meas tran tm_preb_min min v(preb) from=153n to=210n
meas tran tm_tmen_min min v(tmen) from=153n to=210n
meas tran tm_men_min min v(men) from=153n to=210n
meas tran tm_sae_max max v(sae) from=150n to=230n
meas tran tm_aq3 find v(aq3) at=195n
let failures = failures + (tm_wl_min lt hi) + (tm_other_max gt lo) + (tm_preb_min lt hi)
let failures = failures + (tm_tmen_min lt hi) + (tm_men_min lt hi) + (tm_sae_max gt lo) + (tm_aq3 gt lo)

* first cycle after TM, precharge only
meas tran po_wlen_max max v(wlen) from=213n to=230n
meas tran po_preb_max max v(preb) from=215n to=230n
meas tran tpf_exit when v(preb)=half fall=1 td=210n
meas tran tc_exit when v(clk)=half rise=1 td=209n
let exit_preb_fall_ns = (tpf_exit - tc_exit) * 1e9
meas tran po_wl5_max max v(wl5) from=213n to=230n
meas tran po_tmen_max max v(tmen) from=213n to=230n
let failures = failures + (po_wlen_max gt lo) + (po_preb_max gt lo) + (po_wl5_max gt lo) + (po_tmen_max gt lo)

* normal reads after test mode
meas tran r9_wl_max max v(wl9) from=230n to=240n
meas tran r10_wl_max max v(wl2) from=250n to=260n
meas tran r9_aq3 find v(aq3) at=235n
let failures = failures + (r9_wl_max lt hi) + (r10_wl_max lt hi) + (r9_aq3 lt hi)

* bitline split at SAE on word 9
meas tran split_bl find v(bl) when v(sae)=half rise=1 td=229n
meas tran split_blb find v(blb) when v(sae)=half rise=1 td=229n
let bl_split_mv = (split_blb - split_bl) * 1000
let failures = failures + (bl_split_mv lt 100)

* energy a cycle, write at e1 and read at e3
meas tran qc_write integ i(vctl) from=69n to=89n
meas tran qr_write integ i(vdec) from=69n to=89n
let control_write_pj = -qc_write * v(clk)[0] * 1e12
let decode_write_pj = -qr_write * v(clk)[0] * 1e12
meas tran qc_read integ i(vctl) from=109n to=129n
meas tran qr_read integ i(vdec) from=109n to=129n
let control_read_pj = -qc_read * v(clk)[0] * 1e12
let decode_read_pj = -qr_read * v(clk)[0] * 1e12

echo "aen_parked = $&aen_parked"
echo "wl_early_max = $&wl_early_max"
echo "wl_prev_peak_v = $&wl_prev_peak_v"
echo "clk_to_wl_ns = $&clk_to_wl_ns"
echo "clk_to_sae_ns = $&clk_to_sae_ns"
echo "wl_to_sae_ns = $&wl_to_sae_ns"
echo "preb_lead_ns = $&preb_lead_ns"
echo "preb_lag_ns = $&preb_lag_ns"
echo "bl_split_mv = $&bl_split_mv"
echo "exit_preb_fall_ns = $&exit_preb_fall_ns"
echo "tm_wl_min = $&tm_wl_min"
echo "tm_other_max = $&tm_other_max"
echo "control_write_pj = $&control_write_pj"
echo "control_read_pj = $&control_read_pj"
echo "decode_write_pj = $&decode_write_pj"
echo "decode_read_pj = $&decode_read_pj"
echo "failures = $&failures"
.endc
.end
