* off pmos over off nmos with the cell's keeper between OUT and either rail, operating point
vdd vdd 0 {vdd}
vss vss 0 0
xp out vdd vdd vdd sg13_lv_pmos w={wp} l={length} ng={ngp}
xn out vss vss vss sg13_lv_nmos w={wn} l={length} ng={ngn}
KEEPER
.control
op
let out_v = v(out)
let supply_a = -vdd#branch
print out_v supply_a
.endc
.end
