* colwear array column write and read
.include $ROOT/build/cells/bitcell.spice
.include $ROOT/build/cells/write_driver.spice
.include $ROOT/build/cells/sense_amp.spice

* SAE fires early so the split stays near the 100 to 200 mV expected at the slow corners
.param tsae=0.15n

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* column of 16 cells
xc0 bl blb wl0 vdd 0 bitcell
xc1 bl blb wl1 vdd 0 bitcell
xc2 bl blb wl2 vdd 0 bitcell
xc3 bl blb wl3 vdd 0 bitcell
xc4 bl blb wl4 vdd 0 bitcell
xc5 bl blb wl5 vdd 0 bitcell
xc6 bl blb wl6 vdd 0 bitcell
xc7 bl blb wl7 vdd 0 bitcell
xc8 bl blb wl8 vdd 0 bitcell
xc9 bl blb wl9 vdd 0 bitcell
xc10 bl blb wl10 vdd 0 bitcell
xc11 bl blb wl11 vdd 0 bitcell
xc12 bl blb wl12 vdd 0 bitcell
xc13 bl blb wl13 vdd 0 bitcell
xc14 bl blb wl14 vdd 0 bitcell
xc15 bl blb wl15 vdd 0 bitcell

* bitline wire, 40 um of metal 2, plus 15 fF standing in for the monitor, precharge and level sensor
cbl bl 0 23f
cblb blb 0 23f

* precharge and equalizer, stand-in for the column precharge
xpre1 bl preb vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre2 blb preb vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeq bl preb blb vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xwd wen d bl blb vddp 0 write_driver
xsa sae bl blb q vddp 0 wen sense_amp
cq q 0 10f

* cycles of 20 ns from 2 ns: write word 0 with 0, write word 1 with 1, read word 0 twice, read word 1 twice
vpreb preb_s 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rpreb preb_s preb 100
vwl0 wl0_s 0 pwl(0 0 3n 0 3.1n {vdd} 10n {vdd} 10.1n 0 43n 0 43.1n {vdd} 50n {vdd} 50.1n 0 63n 0 63.1n {vdd} 70n {vdd} 70.1n 0)
rwl0 wl0_s wl0 100
cwl0 wl0 0 130f
vwl1 wl1_s 0 pwl(0 0 23n 0 23.1n {vdd} 30n {vdd} 30.1n 0 83n 0 83.1n {vdd} 90n {vdd} 90.1n 0 103n 0 103.1n {vdd} 110n {vdd} 110.1n 0)
rwl1 wl1_s wl1 100
cwl1 wl1 0 130f
vwen wen_s 0 pwl(0 0 2.5n 0 2.6n {vdd} 10.5n {vdd} 10.6n 0 22.5n 0 22.6n {vdd} 30.5n {vdd} 30.6n 0)
rwen wen_s wen 100
vd d_s 0 pwl(0 0 20n 0 20.1n {vdd})
rd d_s d 100
vsae sae_s 0 pwl(0 0 {43n+tsae} 0 {43.1n+tsae} {vdd} 51n {vdd} 51.1n 0 {63n+tsae} 0 {63.1n+tsae} {vdd} 71n {vdd} 71.1n 0
+ {83n+tsae} 0 {83.1n+tsae} {vdd} 91n {vdd} 91.1n 0 {103n+tsae} 0 {103.1n+tsae} {vdd} 111n {vdd} 111.1n 0)
rsae sae_s sae 100

* idle word lines
rwl2 wl2 0 100
cwl2 wl2 0 130f
rwl3 wl3 0 100
cwl3 wl3 0 130f
rwl4 wl4 0 100
cwl4 wl4 0 130f
rwl5 wl5 0 100
cwl5 wl5 0 130f
rwl6 wl6 0 100
cwl6 wl6 0 130f
rwl7 wl7 0 100
cwl7 wl7 0 130f
rwl8 wl8 0 100
cwl8 wl8 0 130f
rwl9 wl9 0 100
cwl9 wl9 0 130f
rwl10 wl10 0 100
cwl10 wl10 0 130f
rwl11 wl11 0 100
cwl11 wl11 0 130f
rwl12 wl12 0 100
cwl12 wl12 0 130f
rwl13 wl13 0 100
cwl13 wl13 0 130f
rwl14 wl14 0 100
cwl14 wl14 0 130f
rwl15 wl15 0 100
cwl15 wl15 0 130f

* stored pattern, word 0 and word 1 hold the opposite of what is written
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(xsa.x)={vdd} v(xsa.xb)=0

.control
set num_threads=1
save v(vdd) v(wl0) v(wl1) v(bl) v(blb) v(sae) v(q) v(xc0.q) v(xc1.q) v(xc2.q) v(xc15.q)
tran 5p 122n
let half = v(vdd)[0] / 2

* write
meas tran w0 trig v(wl0) val=$&half rise=1 targ v(xc0.q) val=$&half fall=1
meas tran w1 trig v(wl1) val=$&half rise=1 targ v(xc1.q) val=$&half rise=1
let write_ns = 1e9 * max(w0, w1)
echo "write_ns = $&write_ns"

* split at SAE
meas tran ts0 when v(sae)=$&half rise=1
meas tran ts1 when v(sae)=$&half rise=3
let split = v(blb) - v(bl)
meas tran s0 find split at=$&ts0
meas tran s1 find split at=$&ts1
let split_mv = 1e3 * min(s0, -s1)
echo "split_mv = $&split_mv"

* sense, and no glitch on the repeated reads
meas tran r0 trig v(sae) val=$&half rise=1 targ v(q) val=$&half fall=1
meas tran r1 trig v(sae) val=$&half rise=3 targ v(q) val=$&half rise=1
let read_ns = 1e9 * max(r0, r1)
echo "read_ns = $&read_ns"
meas tran qhigh max v(q) from=46n to=82n
meas tran qlow min v(q) from=86n to=122n
let glitch_mv = 1e3 * max(qhigh, v(vdd)[0] - qlow)
echo "glitch_mv = $&glitch_mv"

* check every stored and read bit
meas tran c0 find v(xc0.q) at=120n
meas tran c1 find v(xc1.q) at=120n
meas tran c2 find v(xc2.q) at=120n
meas tran c15 find v(xc15.q) at=120n
let failures = (c0 gt half) + (c1 lt half) + (c2 lt half) + (c15 gt half) + (qhigh gt half) + (qlow lt half)
echo "failures = $&failures"
.endc
.end
