* off bench of classd_unit
.param w0={2*3.141592653589793*fc}
.param l_load={q_load*r_unit/w0}
.param c_load={1/(w0*w0*l_load)}
.param in_level=0

vdd vdd 0 {vdd}
ven en 0 0
vin in 0 {in_level*vdd}
xdut in en out vdd 0 classd_unit

lload out mid {l_load}
cload mid rt {c_load}
rload rt 0 {r_unit}

.control
* in low
op
let split_p = (v(vdd) - v(out))/v(vdd)
let split_n = v(out)/v(vdd)
let i_low = -i(vdd)
print split_p split_n
set first = $curplot

* in high
alterparam in_level=1
reset
op
let split_p = (v(vdd) - v(out))/v(vdd)
let split_n = v(out)/v(vdd)
let i_high = -i(vdd)
print split_p split_n

* larger of the two supply currents
let i_low = {$first}.i_low
let leak_na = 1e9*(i_high + i_low + abs(i_high - i_low))/2
print leak_na
.endc

.end
