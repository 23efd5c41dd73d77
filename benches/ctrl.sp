Volpin control logic idle supply current, every input low and every input high
Xctrl vdd 0 in in in in in in in en0 en1 en2 en3 en4 on on_n curv curv_n volpin_ctrl

Vsupply vdd 0 {vdd}
.param level=0
Vin in 0 {level*vdd}

.control
set num_threads=1

* INPUTS LOW
op
let idle_pa = -i(vsupply)*1e12
echo "idle_pa = $&idle_pa"

* INPUTS HIGH
alterparam level = 1
reset
op
let idle_pa = -i(vsupply)*1e12
echo "idle_pa = $&idle_pa"
.endc
.end
