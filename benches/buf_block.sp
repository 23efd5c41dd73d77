Volpin test buffer offset alone, in test mode with the tester load
Xbuf vdd 0 ibias vin out volpin_buf

Vsupply vdd 0 {vdd}
Ibias 0 ibias dc 1u
Vin vin 0 dc 0.15
Ctester out 0 10p

.control
set num_threads=1
save v(out) v(vin)
op
let offset_mv = (v(out) - v(vin))*1e3
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc
.end
