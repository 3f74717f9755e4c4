* on-resistance of the output pair, EN high, IN static, 1 mA drawn from or fed into OUT
.include CELL
vdd vdd 0 {vdd}
ven en 0 {vdd}
vin in 0 0
iout vdd out 1m
xdut in en out vdd 0 classd_unit
.control
op
let ron_n = v(out) / 1m
print ron_n
alter vin dc = VDDV
alter iout dc = -1m
op
let ron_p = (v(vdd) - v(out)) / 1m
print ron_p
.endc
.end
