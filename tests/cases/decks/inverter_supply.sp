* one inverter driving an ideal capacitor at the carrier, supply power over whole periods
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc})
* two fingers each, as the device tables were characterised, so the drain area per um is the same
xp out in vdd vdd sg13_lv_pmos w={wp} l={length} ng=2
xn out in 0 0 sg13_lv_nmos w={wn} l={length} ng=2
cload out 0 {cload}
.tran {0.002/fc} {12/fc}
.meas tran isupply avg i(vdd) from={4/fc} to={12/fc}
.meas tran psupply param='-isupply*vdd'
.end
