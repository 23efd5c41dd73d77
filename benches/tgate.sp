Volpin transmission gate on-resistance from A to B, closed
Xgate a b on on_n vdd 0 volpin_tgate

Vsupply vdd 0 {vdd}
Von on 0 {vdd}
Von_n on_n 0 0

* A at 250 mV, or at VDD - 0.1 V with top=1, and B 1 mV below it
.param top=0
.param level={top*(vdd - 0.1) + (1 - top)*0.25}
Va a 0 {level}
Vb b 0 {level - 1m}

.control
set num_threads=1

* A AT 250 MV
op
let ron_ohm = 1m / (-i(va))
echo "ron_ohm = $&ron_ohm"

* A AT VDD - 0.1 V
alterparam top = 1
reset
op
let ron_ohm = 1m / (-i(va))
echo "ron_ohm = $&ron_ohm"
.endc
.end
