* on-resistance of the output pair, EN high, IN static, 1 mA drawn from or fed into OUT
vdd vdd 0 {vdd}
ven en 0 {vdd}
* one high pulse of IN lets the enable synchroniser through; IN then rests low for MN and high for MP
vin in 0 pwl(0 0 0.2n 0 0.23n {vdd} 0.4n {vdd} 0.43n 0 3n 0 3.03n {vdd})
iout vdd out pwl(0 1m 3n 1m 3.03n -1m)
xdut in en out vdd 0 classd_unit
.control
tran 10p 6n
meas tran v_low find v(out) at=2.9n
meas tran v_high find v(out) at=5.9n
meas tran v_supply find v(vdd) at=5.9n
let ron_n = v_low / 1m
let ron_p = (v_supply - v_high) / 1m
print ron_n ron_p
.endc
.end
