* output stage loss and guard times in the pa condition, the driver on its own supply
.param lload={q_load*r_unit/(2*3.141592653589793*fc)} cload={1/((2*3.141592653589793*fc)**2*lload)}
.param w0={2*3.141592653589793*fc} half={vdd/2}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en 0 {vdd}
vin in 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc})
xdrv in en gp gn vdrv 0 classd_driver
xout gp gn out vdd 0 classd_output
lload out mid {lload}
cload mid rt {cload}
rload rt 0 {r_unit}
.tran {0.01/fc} {20/fc} 0 {0.01/fc}
.meas tran p_stage avg par('-v(vdd)*i(vdd)') from={16/fc} to={20/fc}
.meas tran v_sin integ par('v(rt)*sin(w0*time)') from={16/fc} to={20/fc}
.meas tran v_cos integ par('v(rt)*cos(w0*time)') from={16/fc} to={20/fc}
.meas tran pout param='((v_sin*fc/2)**2+(v_cos*fc/2)**2)/(2*r_unit)'
.meas tran loss_mw param='(p_stage-pout)*1e3'
* guard of OUT's rising edge: GN falls, then GP falls; of its falling edge: GP rises, then GN rises
.meas tran gn_falls when v(gn)=half fall=17
.meas tran gp_falls when v(gp)=half fall=17
.meas tran gp_rises when v(gp)=half rise=17
.meas tran gn_rises when v(gn)=half rise=17
.meas tran guard_rise_ps param='(gp_falls-gn_falls)*1e12'
.meas tran guard_fall_ps param='(gn_rises-gp_rises)*1e12'
.end
