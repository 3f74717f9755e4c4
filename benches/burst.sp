* burst bench of classd_unit
.param w0={2*3.141592653589793*fc}
.param l_load={q_load*r_unit/w0}
.param c_load={1/(w0*w0*l_load)}
.param en_shift=0
.param burst=0
.param burst2=0
.param burst3=0
.csparam period={1/fc}
.csparam edge={t_edge}
.csparam supply={vdd}
.csparam shift={en_shift}
.csparam which={burst}
.csparam which2={burst2}
.csparam which3={burst3}

vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1 {vdd})
vin in 0 pulse(0 {vdd} {0.25/fc} {t_edge} {t_edge} {0.5/fc-t_edge} {1/fc})
xdut in en out vdd 0 classd_unit

lload out mid {l_load}
cload mid rt {c_load}
rload rt 0 {r_unit}

.control
* burst=0 runs every time off at the phase en_shift, one after another. burst=k runs case k, with its phase
* (k-1) div 8 quarter periods and its time off the ((k-1) mod 8)-th of the list, and burst2 and burst3 add
* more cases to the same run. Each vector has one spare element, because ngspice makes a vector of one
* element a scalar, which can't be indexed.
compose offs values 0.2e-9 0.5e-9 1e-9 2e-9 3e-9 5e-9 10e-9 30e-9
compose picks values 0 0 0
let picks[0] = which
let picks[1] = which2
let picks[2] = which3
let phases = vector(9)
let times = vector(9)
let cases = 0
if which eq 0
  while cases < 8
    let phases[cases] = shift
    let times[cases] = offs[cases]
    let cases = cases + 1
  end
else
  let j = 0
  while j < 3
    let k = picks[j] - 1
    if k >= 0
      let phases[cases] = 0.25*floor(k/8)
      let times[cases] = offs[k - 8*floor(k/8)]
      let cases = cases + 1
    end
    let j = j + 1
  end
end

* EN falls at 20 + phase periods, and each later case 8 periods after the cell is back on
let pwl = vector(2 + 8*cases)
let pwl[0] = 0
let pwl[1] = supply
let falls = vector(cases + 1)
let n = 20
let i = 0
while i < cases
  let t_fall = (n + phases[i])*period
  let t_back = t_fall + times[i]
  let falls[i] = t_fall
  let pwl[2 + 8*i] = t_fall - edge/2
  let pwl[3 + 8*i] = supply
  let pwl[4 + 8*i] = t_fall + edge/2
  let pwl[5 + 8*i] = 0
  let pwl[6 + 8*i] = t_back - edge/2
  let pwl[7 + 8*i] = 0
  let pwl[8 + 8*i] = t_back + edge/2
  let pwl[9 + 8*i] = supply
  let n = ceil(t_back/period) + 8
  let i = i + 1
end
alter @ven[pwl] = pwl

let t_step = period/100
let t_first = falls[0]
let t_ref = t_first - 4*period
let t_end = (n - 2)*period
tran $&t_step $&t_end 0 $&t_step

* larger of the two power-device voltages, over the steady peak before the first fall
let v_mn = abs(v(out))
let v_mp = abs(v(vdd) - v(out))
let v_device = (v_mn + v_mp + abs(v_mn - v_mp))/2
meas tran vpeak_on max v_device from=$&t_ref to=$&t_first
let i = 0
let worst = 0
while i < cases
  let off = times[i]
  let t_from = falls[i]
  let t_to = t_from + off + 6*period
  meas tran vpeak_case max v_device from=$&t_from to=$&t_to
  let ratio = vpeak_case/vpeak_on
  echo case $&i time off $&off ratio $&ratio
  let worst = (worst + ratio + abs(worst - ratio))/2
  let i = i + 1
end
let reenable_ratio = worst
print reenable_ratio
.endc

.end
