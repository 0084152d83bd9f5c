* always-on block, wake-up and power-down leakage
.include $ROOT/build/cells/header.spice
.include $ROOT/build/cells/header_driver.spice
.include $ROOT/build/cells/wake_timer.spice
.include $ROOT/build/cells/nand2.spice
.include $ROOT/build/cells/wl_clamp.spice
.include $ROOT/spice/aon.spice

vdd vdd 0 {vdd}

* EN up at 5 ns, down at 45 ns, leakage taken from 130 ns on
ven ens 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
ren ens en 100

* access enable as set by the first clock edge after READY, lost with VDDP
vaen aens 0 pwl(0 0 30n 0 30.1n {vdd} 45.5n {vdd} 45.6n 0)
raen aens aen 100

xa en aen ready clamp vddp vdd 0 aon

* VDDP load: 3 pF of periphery and bitlines, 3 kohm for 0.54 mA active, twice the 0.5 mW average
cvddp vddp 0 3p
rvddp vddp 0 3k

* READY into the control flops and the pin, 50 fF
cready ready 0 50f

* clamps on all 16 word lines
xc0 clamp wl0 0 wl_clamp
xc1 clamp wl1 0 wl_clamp
xc2 clamp wl2 0 wl_clamp
xc3 clamp wl3 0 wl_clamp
xc4 clamp wl4 0 wl_clamp
xc5 clamp wl5 0 wl_clamp
xc6 clamp wl6 0 wl_clamp
xc7 clamp wl7 0 wl_clamp
xc8 clamp wl8 0 wl_clamp
xc9 clamp wl9 0 wl_clamp
xc10 clamp wl10 0 wl_clamp
xc11 clamp wl11 0 wl_clamp
xc12 clamp wl12 0 wl_clamp
xc13 clamp wl13 0 wl_clamp
xc14 clamp wl14 0 wl_clamp
xc15 clamp wl15 0 wl_clamp
rwl0 wl0 0 1meg
rwl1 wl1 0 1meg
rwl2 wl2 0 1meg
rwl3 wl3 0 1meg
rwl4 wl4 0 1meg
rwl5 wl5 0 1meg
rwl6 wl6 0 1meg
rwl7 wl7 0 1meg
rwl8 wl8 0 1meg
rwl9 wl9 0 1meg
rwl10 wl10 0 1meg
rwl11 wl11 0 1meg
rwl12 wl12 0 1meg
rwl13 wl13 0 1meg
rwl14 wl14 0 1meg
rwl15 wl15 0 1meg
cclamp clamp 0 20f

.control
set num_threads=1
save v(vdd) v(en) v(vddp) v(ready) v(clamp) i(vdd)
tran 10p 150n
let v95 = 0.95 * v(vdd)[0]
let half = 0.5 * v(vdd)[0]
let failures = 0

* wake-up
meas tran ten when v(en)=half rise=1
meas tran tvddp when v(vddp)=v95 rise=1
meas tran tready when v(ready)=half rise=1
let vddp_settle_ns = (tvddp - ten) * 1e9
let ready_ns = (tready - ten) * 1e9
let ready_margin_ns = ready_ns - vddp_settle_ns
meas tran vddp_on find v(vddp) at=40n
let vddp_drop_pct = 100 * (1 - vddp_on / v(vdd)[0])

* clamp follows READY and AEN
meas tran clamp_early min v(clamp) from=0 to=29n
meas tran clamp_on find v(clamp) at=40n
let failures = failures + (clamp_early lt 0.8 * v(vdd)[0]) + (clamp_on gt 0.2)

* power-down
meas tran tenf when v(en)=half fall=1
meas tran treadyf when v(ready)=half fall=1
let ready_fall_ns = (treadyf - tenf) * 1e9
meas tran clamp_off find v(clamp) at=60n
let failures = failures + (clamp_off lt 0.8 * v(vdd)[0])
meas tran ivdd avg i(vdd) from=130n to=150n
meas tran vddp_off avg v(vddp) from=130n to=150n
let idle_vdd_ua = -ivdd * 1e6
let header_leak_ua = vddp_off / 3000 * 1e6
let aon_leak_ua = idle_vdd_ua - header_leak_ua
let failures = failures + (ready_ns gt 20) + (ready_margin_ns lt 4) + (vddp_settle_ns gt 6)

echo "vddp_settle_ns = $&vddp_settle_ns"
echo "ready_ns = $&ready_ns"
echo "ready_margin_ns = $&ready_margin_ns"
echo "ready_fall_ns = $&ready_fall_ns"
echo "vddp_drop_pct = $&vddp_drop_pct"
echo "idle_vdd_ua = $&idle_vdd_ua"
echo "header_leak_ua = $&header_leak_ua"
echo "aon_leak_ua = $&aon_leak_ua"
echo "failures = $&failures"
.endc
.end
