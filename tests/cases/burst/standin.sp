* stand-in for classd_unit with a known burst response: OUT follows IN while EN is high and sits at half
* supply while EN is low; for 0.2 ns after each rise of EN it is pushed spike_short past a rail when EN was
* low for less than 1 ns, and spike_long past it otherwise. A positive spike lifts OUT above VDD, so MN
* holds the larger voltage; a negative one pulls OUT below VSS, so MP does.
.param spike_short=0.3
.param spike_long=0.15

.subckt classd_unit in en out vdd vss
* EN delayed by 0.2 ns and by 1 ns
tshort en vss en_short vss z0=50 td=0.2n
rshort en_short vss 50
tlong en vss en_long vss z0=50 td=1n
rlong en_long vss 50

bspike spike vss v = {v(en, vss) > v(vdd, vss)/2 && v(en_short, vss) < v(vdd, vss)/2 ? (v(en_long, vss) > v(vdd, vss)/2 ? spike_short : spike_long) : 0}
bout out vss v = {v(spike, vss) > 0 ? v(vdd, vss) + v(spike, vss) : v(spike, vss) < 0 ? v(spike, vss) : v(en, vss) > v(vdd, vss)/2 ? (v(in, vss) > v(vdd, vss)/2 ? v(vdd, vss) : 0) : v(vdd, vss)/2}
.ends
