* off state, EN low, IN low
.include CELL
vdd vdd 0 {vdd}
ven en 0 0
vin in 0 0
xdut in en out vdd 0 classd_unit
.control
op
let leak_na = -vdd#branch * 1e9
let split_n = v(out) / v(vdd)
print leak_na split_n
.endc
.end
