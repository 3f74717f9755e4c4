* driver power in the pa condition, the driver on its own supply
.param w0={2*3.141592653589793*fc}
.param l_load={q_load*r_unit/w0}
.param c_load={1/(w0*w0*l_load)}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en 0 {vdd}
vin in 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc})
xdrv in en gp gn vdrv 0 classd_driver
xout gp gn out vdd 0 classd_output
lload out mid {l_load}
cload mid rt {c_load}
rload rt 0 {r_unit}
.tran {0.01/fc} {20/fc} 0 {0.01/fc}
.meas tran idrv avg i(vdrv) from={16/fc} to={20/fc}
.meas tran pdrv_mw param='-idrv*vdd*1e3'
.end
