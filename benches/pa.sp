* pa bench of classd_unit
.param w0={2*3.141592653589793*fc}
.param l_load={q_load*r_unit/w0}
.param c_load={1/(w0*w0*l_load)}
.param t_step={0.01/fc}
.param t_start={16/fc}
.param t_stop={20/fc}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vin in 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc})
xdut in en out vdd 0 classd_unit

lload out mid {l_load}
cload mid rt {c_load}
rload rt 0 {r_unit}

.tran {t_step} {t_stop} 0 {t_step}

* fundamental of the resistor voltage
.meas tran v_sin integ par('v(rt)*sin(w0*time)') from={t_start} to={t_stop}
.meas tran v_cos integ par('v(rt)*cos(w0*time)') from={t_start} to={t_stop}
.meas tran pout param='((v_sin*fc/2)**2+(v_cos*fc/2)**2)/(2*r_unit)'
.meas tran pout_ratio param='pout/((2*vdd/3.141592653589793)**2/(2*r_unit))'

* supply and input power
.meas tran p_vdd avg par('-v(vdd)*i(vdd)') from={t_start} to={t_stop}
.meas tran p_in avg par('-v(in)*i(vin)') from={t_start} to={t_stop}
.meas tran de param='pout/p_vdd'
.meas tran de_in param='pout/(p_vdd+p_in)'
.meas tran pin_uw param='p_in*1e6'

.end
