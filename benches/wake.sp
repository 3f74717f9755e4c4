* wake bench of classd_unit
.param w0={2*3.141592653589793*fc}
.param l_load={q_load*r_unit/w0}
.param c_load={1/(w0*w0*l_load)}
.param t_rise={2/fc}
.param t_fall=1
.csparam period={1/fc}
.csparam supply={vdd}
.csparam edge={t_edge}
.csparam quality={q_load}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_rise} 0 {t_rise+t_edge} {vdd} {t_fall-t_edge/2} {vdd} {t_fall+t_edge/2} 0)
vin in 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc})
xdut in en out vdd 0 classd_unit

lload out mid {l_load}
cload mid rt {c_load}
rload rt 0 {r_unit}

.control
let t_step = period/100
let half = supply/2
let settle = ceil(8*quality/3.141592653589793)*period

* short pass to the settled load current
let t_search = 2*period + edge + settle
let t_pass = t_search + 1.5*period
tran $&t_step $&t_pass 0 $&t_step
meas tran t_on when v(en)=$&half rise=1
meas tran t_peak when v(out)=v(mid) fall=1 td=$&t_search

* the same stimulus repeats every period, so the peak nearest 20 ns after the rise is a whole number of periods away
let t_dis = t_peak + period*floor((t_on + 20e-9 - t_peak)/period + 0.5)
let t_end = t_dis + 10e-9
set t_step = $&t_step t_dis = $&t_dis t_end = $&t_end
alterparam t_fall = $t_dis
reset
tran $t_step $t_end 0 $t_step

set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(out)
.endc

.end
