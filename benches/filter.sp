Volpin output filter capacitance from .ac
* driven through 1 kohm, read at 100 kHz where the source resistance is negligible
Vdrive drive 0 DC 0.15 AC 1
Rdrive drive vref 1k
Xfilter vref 0 volpin_filter

.control
set num_threads=1
save i(vdrive)
ac lin 1 100k 100k
let c_pf = abs(imag(i(vdrive)))/(2*pi*100e3)*1e12
echo "c_pf = $&c_pf"
.endc
.end
