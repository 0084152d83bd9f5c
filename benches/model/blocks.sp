* colwear model parameters: level sensor thresholds and noise
.include $ROOT/build/cells/inv.spice
.include $ROOT/build/cells/level_sensor.spice
.include $ROOT/build/cells/one_shot.spice

vvdd vdd 0 {vdd}

* level sensor on a slow triangle, loaded by its one-shot
xls sbl sblb s vdd 0 vdd level_sensor
xos s vdd pulseb vdd 0 one_shot
vsbl sbl_s 0 dc {vdd} ac 1 pwl(0 {vdd} 20n {vdd} 220n {0.4*vdd} 420n {vdd})
rsbl sbl_s sbl 100
vsblb sblb 0 {vdd}
.nodeset v(s)=0

.control
set num_threads=1

* thresholds
tran 0.1n 420n
let half = v(vdd)[0]/2
meas tran vl find v(sbl) when v(s)=half rise=1
meas tran vh find v(sbl) when v(s)=half fall=1
echo "falling_threshold_v = $&vl"
echo "rising_threshold_v = $&vh"
set vlow = "$&vl"

* noise where the output has left its rail by a tenth of the supply on a falling input, near the fold
let upper = $vlow + 0.04
let lower = $vlow - 0.01
dc vsbl $&upper $&lower -0.0002
let tenth = 0.1*v(vdd)[0]
meas dc bias find v(sbl) when v(s)=tenth rise=1
echo "noise_bias_v = $&bias"
set bias = "$&bias"
alter vsbl dc = $bias
op
let out_v = v(s)
echo "noise_bias_out_v = $&out_v"
ac lin 1 1k 1k
let gain = mag(v(s))
echo "sensor_gain = $&gain"
noise v(s) vsbl dec 20 1k 100g
echo "output_noise_v = $&onoise_total"
.endc
.end
