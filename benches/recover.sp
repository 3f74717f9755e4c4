* recover bench of classd_unit
.param w0={2*3.141592653589793*fc}
.param l_load={q_load*r_unit/w0}
.param c_load={1/(w0*w0*l_load)}
.param t_fall={20/fc}
.param t_stop=30e-6
.csparam period={1/fc}
.csparam stop={t_stop}

vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} {t_fall-t_edge/2} {vdd} {t_fall+t_edge/2} 0)
vin in 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc} 22)
xdut in en out vdd 0 classd_unit

* a breakpoint every hundredth of a period holds the step there until two periods after IN stops;
* from then on nothing moves at the carrier and the step may grow to tmax
vgrid grid 0 pulse(0 1 0 {0.01/fc} {0.01/fc} 0 {0.02/fc} {50*24})
rgrid grid 0 1k

lload out mid {l_load}
cload mid rt {c_load}
rload rt 0 {r_unit}

.control
let t_max = 24*period
tran $&period $&stop 0 $&t_max
set wr_singlescale
set wr_vecnames
wrdata recover.txt v(en) v(out)
.endc

.end
