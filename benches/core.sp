Volpin core alone at its operating point
Xcore vdd 0 vx vref volpin_core

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

* LOADS
Ccomparator vref 0 200f

.control
set num_threads=1
save v(vref) v(vx)
op
let vref_mv = v(vref)*1e3
let vx_mv = v(vx)*1e3
echo "vref_mv = $&vref_mv"
echo "vx_mv = $&vx_mv"
.endc
.end
