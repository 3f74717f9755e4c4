Device voltages
===============

The sg13_lv transistor models limit every terminal pair to 1.6 V (VDS_MAX, VGS_MAX, VGD_MAX, VGB_MAX, VDB_MAX and VSB_MAX in the kit's model parameters), and the cell runs them from 1.5 V. The stress bench measures the largest voltage across each of the six pairs of every transistor, and the rows device_vmax and device_vmax_fast_cold of ``signoff/classd_sg13g2.toml`` judge it on the extracted cell.

Stress bench
------------

``benches/stress.py`` runs as a command bench of the sign-off, once at each corner. It reads the transistors from the netlist under test (extracted or schematic), so a device that is added later is measured too, and runs the decks of the pa, wake, disable and burst benches with the cell's models and netlist, writing the voltage of every transistor terminal. The disable deck runs with EN falling at 0, 1/4, 1/2 and 3/4 of a carrier period after the current peak (disable, disable_q1, disable_q2, disable_q3), and the others at their default parameters. For every device and pair the bench takes the largest absolute difference over the seven runs. A transistor of the extracted netlist takes the name of the schematic device whose kind and nets it shares, so the fingers of XFP_N are listed together as XFP_N. A netlist element that the bench cannot measure (an instance of an unknown model or subcircuit, a three-terminal transistor, an included file) stops the bench, as do a failed ngspice run and a missing or damaged waveform.

The bench prints these figures, in volts:

============================  ==============================================================================
Figure                        Meaning
============================  ==============================================================================
vmax                          largest voltage across any pair of any device, over every run
vmax_pa, vmax_wake, ...       the same over one run
mp_vds_peak, mn_vds_peak      largest drain-source voltage of the power pair's fingers on the pa stimulus
mp_vds_rms, mn_vds_rms        RMS drain-source voltage of the power pair over the last four carrier periods of pa
============================  ==============================================================================

Its run folder holds ``stress.txt``, every device with its largest voltage, the pair, the stimulus and the time, and the six pair maxima.

device_vmax holds vmax to 1.6 V at tt, slow_hot, sf and fs. The supply of fast_cold is 1.65 V, itself above the models' limit, so device_vmax_fast_cold holds the same headroom over the supply there: 1.6 / 1.5 of 1.65 V, 1.76 V.

Comparison with the models' own check
-------------------------------------

With the parameter SWSOA set to 1 the models print a warning whenever a pair exceeds its limit. ``scripts/soa-compare`` runs one stimulus twice in the run folder of a stress run, once as the bench runs it and once with SWSOA=1, and lists the devices over 1.6 V by each. The warnings are printed at every evaluation of a device, including the iterations of the operating point, where node voltages of up to 1e6 V appear before the solution converges. Warnings printed before the last "Initial Transient Solution" of the log are therefore not read, and every warning of the transient is. A warning that the script cannot parse stops it.

On the extracted cell of commit 4352da0 (before XFP_R), at tt with the disable stimulus, both named the same 11 devices:

======  =========  ==========
Device  Bench (V)  Models (V)
======  =========  ==========
XM_NE   1.6407     1.6407
XM_NQ   1.6390     1.6423
XM_IN   1.6389     1.6430
XS_NB   1.6381     1.6408
XE1_P   1.6344     1.6344
XE2_P   1.6331     1.6331
XFP_N   1.6245     1.6245
XE2_N   1.6231     1.6231
XG_NA   1.6131     1.6132
XD1_N   1.6129     1.6126
XD1_P   1.6094     1.6094
======  =========  ==========

The models read the voltages at the transistor's inner nodes and warn at every iteration of the solver, which would explain why three of their values are a few millivolts higher; that was not examined further. On the cell of this change, in the run folder of its sign-off run at tt, the same comparison found no device over 1.6 V by either.

Inner nodes and overshoot
-------------------------

The first run of the bench on the extracted cell found 14 devices over 1.6 V at tt, up to 1.645 V. Two causes were at work. An inner node of a series stack that floats at a rail is taken beyond it by the channel charge and overlap of a device that turns off beside it, and stays there until something drives it. A node held by a small device is taken beyond a rail for a few tens of picoseconds by the coupling of a fast edge on a gate or drain beside it, most of all by the 30 ps edges of EN and IN. The supply leaves 0.1 V of headroom for both. Each node was fixed by the order of its stack, a small device that holds it, a larger holding device or more capacitance:

====  ===============================================================  =================================================
Node  Cause                                                            Change
====  ===============================================================  =================================================
FP    below VSS when ENLB falls while parked (XFP_N 1.628 V at tt)     XFP_R, an nmos on ENL, holds FP at VSS while
                                                                       parked
M1    below VSS while parked, every device of the master's stack off   XM_NE moved to the foot of the stack, with XM_NR
      (XM_NE 1.645 V)                                                  on ENL beside it
S1    below VSS after each fall of IN while the cell runs              XS_NS, an nmos on ENC, holds S1 at VSS
S2    above VDD after each rise of IN while parked                     XS_PQ moved to the top of its stack
SL    above VDD when IN's rise, which XS_PI now couples into SL,       XS_PB three times the latch size
      meets a disable (XS_NQ 1.606 V at sf, EN falling at 1/4 period)
G1    below VSS when ENC falls while IN is low (XG_NA 1.809 V at       XG_C, a pmos of 2 by 0.5 um drawn as a capacitor
      fast_cold)                                                       on G1
D     below VSS from XE1_N's channel charge when EN falls, with only   XE1_C, a pmos capacitor with the gate area of
      the weak XE1_P to pull it back (XE1_P 1.634 V)                   XE2 on D; XE1_N is sized without it
QM    above VDD from the edges of QMB (XM_NQ 1.639 V, 1.654 V once     XM_IP and XM_IN three times the latch size
      XM_NE had moved)
QMB   above VDD from the rise of EN and IN while the master waits      XM_PQ three times the latch size
N1    above VDD from the rise of IN while parked (XG_NA 1.616 V)       XG_PB twice as wide as XG_PA
SLB   above VDD from the rise of SL when the slave sets                XS_OP and XS_ON twice as wide, which loads SLB,
                                                                       and XS_IP twice, so that SLB rises as fast as
                                                                       before when EN falls
====  ===============================================================  =================================================

XFP_R, XM_NR and XS_NS conduct only while every path that they could complete is open in the steady states and in the ordered sequences of a disable and a wake: ENL is high only while ENLB is low and QM has fallen, and ENC is high only while SLB is low. XS_PQ's new place changes the order of a series pull-up and not its function. Through a transition the circuit is not the same as before, because the larger devices move its delays (see below). XFP_R and XM_NR make XFP_N and XM_NQ hold the supply alone while parked, which the sizing counts in the leakage. The capacitors are pmos devices because a pmos with its channel on VDD is in inversion, and at its full capacitance, while its gate is near VSS, where D and G1 dip.

Tried and dropped, each on the stress bench unless said otherwise:

- A pmos that pulls M1 to VDD while EN is low. The nmos devices around M1 cannot hold it at VDD once that pmos is off, and IN's rise coupled M1 to 2.02 V at tt on the schematic.
- The slave's nmos stack in the other order. S1 then floats at VSS when SLB falls while IN is low, and XS_NI reached 1.78 V at tt on the schematic.
- A pmos on ENC that pulls G1 to VDD while parked (XG_PR). ENC's rise then coupled G1 to 1.754 V at tt on the extracted cell before XG_NB pulled it down.
- XE1_C as an nmos with its channel on VSS. It is depleted while D is low, 3.8 fF against 12.6 fF for the pmos of the same area at tt (a C-V run on the schematic), so it hardly reduced D's dip.
- XM_PL at three times the latch size beside XM_PQ. It fights the master's set path while ENLB rises, and it is not needed for QMB.
- XS_IP at the latch size with the wider ENC buffer. EN's fall then took 186 ps instead of 133 ps to reach ENC at tt on the schematic, which moved the EN phases at which a disable leaves a runt.
- XG_C at two and at three times the gate area of XG_NA and XG_NB, which left 1.7602 V (with XS_IP still at the latch size) and 1.780 V at fast_cold.

Largest device voltage on the extracted cell before and after, from ``signoff sim signoff/classd_sg13g2.toml stress --corner CORNER`` at commit 4352da0 (four runs) and from the sign-off run of commit e047068 (seven runs):

==========  ==========================  ===============================
Corner      Before                      After
==========  ==========================  ===============================
tt          1.645 XM_NE vds (burst)     1.589 XG_NA vds (disable_q3)
slow_hot    1.553 XG_NA vds (wake)      1.556 XG_NA vdb (burst)
fast_cold   1.810 XM_NE vds (disable)   1.751 XG_NA vds (wake)
sf          1.647 XM_NQ vgb (disable)   1.595 XM_NQ vgb (disable_q1)
fs          1.657 XM_NE vds (burst)     1.586 XM_NI vdb (burst)
==========  ==========================  ===============================

Both rows are met, with 4.6 mV to spare at sf and 8.6 mV at fast_cold. The cell grew from 2675.6 to 3133.3 um2, mostly because the synchroniser has two columns more and a taller row. The other rows of the specification moved as follows between the sign-off run of 999df77 (XFP_R alone) and that of these changes, all on the extracted cell: pout_ratio from 0.7521 to 0.7436 at slow_hot, drain_eff from 0.3924 to 0.3894, leak_off from 155.7 to 158.4 nA at fast_cold temp=27, wake_t90 from 0.833 to 1.667 ns (one period more, at slow_hot), disable_phase from 1.0545 to 1.0494, reenable_overshoot_corners from 1.074 to 1.0705 and split_recovery from 6.16 to 6.18 us.

Side effects
------------

A sweep of EN on the schematic at tt and slow_hot, made with scratch scripts that are not part of the project (16 phases of EN's rise and fall with 5 ns parked between, EN low for 0.05 to 2.6 ns while running and high for 30 to 800 ps while parked), compared the cell of this change (the record that the sign-off run above judged) with that of 4352da0:

- EN's fall reaches ENC in 156 to 161 ps at tt (133 to 135 ps before) and 227 to 233 ps at slow_hot (194 to 198 ps).
- EN's rise reaches ENL in 110 ps at tt (90 ps), because XE1_C also loads D while it falls. The late disable, from EN's fall to ENL's rise, is 2.54 to 2.55 ns at tt (2.49 to 2.52 ns).
- With EN rising at 0.375 and 0.4375 of a carrier period, the master no longer sets in the same high half of IN, and the cell starts one period later. QMB dips and recovers in those cases.
- A disable with EN falling at 0.125 of a period leaves a runt at tt that takes GP down to 0.35 V, where the old cell parked cleanly. The old cell left its runt at 0.1875 of a period. At slow_hot the new cell leaves runts that take GP down to about 1.0 V with EN falling at phase 0, also after EN low pulses of 0.15 to 1.5 ns, and the old cell at 0.8125. The runt of a disable just after a rising edge of IN is finding S7 of the design review. Its window has moved and was not removed.
- EN pulses shorter than about 0.1 ns no longer always reset the slave.

None of these is judged by a row beyond the phases that disable_phase, reenable_overshoot and the burst rows sweep, and every row of the specification is met in the sign-off run above.

Tables
------

.. include:: stress_tables.rst
