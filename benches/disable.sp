* disable bench of classd_unit
.param w0={2*3.141592653589793*fc}
.param l_load={q_load*r_unit/w0}
.param c_load={1/(w0*w0*l_load)}
.param en_shift=0
.param t_fall=1
.csparam period={1/fc}
.csparam quality={q_load}
.csparam shift={en_shift}

vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} {t_fall-t_edge/2} {vdd} {t_fall+t_edge/2} 0)
vin in 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc})
xdut in en out vdd 0 classd_unit

lload out mid {l_load}
cload mid rt {c_load}
rload rt 0 {r_unit}

.control
let t_step = period/100
let settle = ceil(8*quality/3.141592653589793)*period

* settle and four reference periods, then find the next current peak
let t_search = settle + 4*period
let t_pass = t_search + 1.5*period
tran $&t_step $&t_pass 0 $&t_step
meas tran t_peak when v(out)=v(mid) fall=1 td=$&t_search

let t_dis = t_peak + shift*period
let t_ref = t_dis - 4*period
let t_end = t_dis + 10e-9
set t_step = $&t_step t_dis = $&t_dis t_ref = $&t_ref t_end = $&t_end
alterparam t_fall = $t_dis
reset
tran $t_step $t_end 0 $t_step

* larger of the two power-device voltages
let v_mn = abs(v(out))
let v_mp = abs(v(vdd) - v(out))
let v_device = (v_mn + v_mp + abs(v_mn - v_mp))/2
meas tran vpeak_on max v_device from=$t_ref to=$t_dis
meas tran vpeak_dis max v_device from=$t_dis to=$t_end
meas tran out_min min v(out) from=$t_dis to=$t_end
meas tran out_max max v(out) from=$t_dis to=$t_end
let vpeak_dis_ratio = vpeak_dis/vpeak_on
print vpeak_dis_ratio
.endc

.end
