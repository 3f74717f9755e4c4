* pair bench of classd_unit
.param w0={2*3.141592653589793*fc}
.param l_load={q_load*r_unit/2/w0}
.param c_load={1/(w0*w0*l_load)}
.param t_fall=1
.csparam period={1/fc}
.csparam quality={q_load}

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vin1 in1 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc})
vin2 in2 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc})
ven1 en1 0 {vdd}
ven2 en2 0 pwl(0 {vdd} {t_fall-t_edge/2} {vdd} {t_fall+t_edge/2} 0)
x1 in1 en1 out vdd1 0 classd_unit
x2 in2 en2 out vdd2 0 classd_unit

lload out mid {l_load}
cload mid rt {c_load}
rload rt 0 {r_unit/2}

.control
let t_step = period/100
let settle = ceil(8*quality/3.141592653589793)*period

* the charge window before the fall must also lie in the settled part
let windows = (4 + 5e-9/period + abs(4 - 5e-9/period))/2
let t_search = settle + ceil(windows)*period
let t_pass = t_search + 1.5*period
tran $&t_step $&t_pass 0 $&t_step
meas tran t_peak when v(out)=v(mid) fall=1 td=$&t_search

let t_dis = t_peak
let t_ref = t_dis - 4*period
let t_before = t_dis - 5e-9
let t_after = t_dis + 5e-9
let t_end = t_dis + 10e-9
set t_step = $&t_step t_dis = $&t_dis t_ref = $&t_ref t_before = $&t_before t_after = $&t_after t_end = $&t_end
alterparam t_fall = $t_dis
reset
tran $t_step $t_end 0 $t_step

let i_first = -i(vdd1)
let i_both = -i(vdd1) - i(vdd2)
meas tran ipeak_on max i_first from=$t_ref to=$t_dis
meas tran ipeak_dis max i_first from=$t_dis to=$t_end
meas tran q_before integ i_both from=$t_before to=$t_dis
meas tran q_after integ i_both from=$t_dis to=$t_after
let ipeak_ratio = ipeak_dis/ipeak_on
let qextra_pc = 1e12*(q_after - q_before)
print ipeak_ratio qextra_pc
.endc

.end
