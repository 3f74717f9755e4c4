* driver power in the pa condition, the driver on its own supply
.include CELL
.param lload={q_load*r_unit/(2*3.141592653589793*fc)} cload={1/((2*3.141592653589793*fc)**2*lload)}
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
.meas tran idrv avg i(vdrv) from={16/fc} to={20/fc}
.meas tran pdrv_mw param='-idrv*vdd*1e3'
.end
