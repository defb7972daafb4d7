referred noise of a 1 kohm resistor through a 1 MHz pole and a differential gain of 10, with
* a second 1 kohm resistor in series with the positive output (pout)
vin in 0 dc 0 ac 1
r1 in a 1k
c1 a 0 159.155p
eplus p 0 a 0 GAIN_PLUS
eminus m 0 a 0 GAIN_MINUS
rout p pout 1k
.control
setcs column_lib = $ROOT/benches/lib
set referred_plus = PLUS
set referred_minus = MINUS
set referred_source = SOURCE
source $column_lib/referred_noise.ngs
echo referred_noise = $referred_noise
echo referred_gain = $referred_gain
echo referred_bandwidth = $referred_bandwidth
.endc
.end
