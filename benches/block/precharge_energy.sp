* colwear array precharge energy a cycle at 50 MHz
.include $ROOT/build/cells/precharge.spice

vvddp vddp 0 {vdd}
vbit bit 0 {vdd}

* preb from a 100 ohm source, 100 ps edges, low in the second half of each cycle
vpreb preb_source 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
rpreb preb_source preb 100
vidleb idleb 0 {vdd}

* bitlines held at VDD through the metal of the column
xdut preb idleb bl blb vddp 0 precharge
rbl bit bl 10
rblb bit blb 10

.tran 10p 100n
.control
set num_threads=1
run
let psupply = -v(vddp)*i(vvddp)
let pinput = -v(preb_source)*i(vpreb)
meas tran esupply integ psupply from=40n to=100n
meas tran einput integ pinput from=40n to=100n
let energy_pj = (esupply + einput)/3*1e12
echo "precharge_energy_pj = $&energy_pj"
.endc
.end
