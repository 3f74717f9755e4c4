Device voltages
===============

The sg13_lv transistor models limit every terminal pair to 1.6 V (VDS_MAX, VGS_MAX, VGD_MAX, VGB_MAX, VDB_MAX and VSB_MAX in the kit's model parameters), and the cell runs them from 1.5 V. The stress bench measures the largest voltage across each of the six pairs of every transistor, and the rows device_vmax and device_vmax_fast_cold of ``signoff/classd_sg13g2.toml`` judge it on the extracted cell.

Stress bench
------------

``benches/stress.py`` runs as a command bench of the sign-off, once at each corner. It reads the transistors from the netlist under test (extracted or schematic), so a device that is added later is measured too, and runs the decks of the pa, wake, disable and burst benches at their default parameters, with the cell's models and netlist, writing the voltage of every transistor terminal. For every device and pair it takes the largest absolute difference over the four stimuli. A transistor of the extracted netlist takes the name of the schematic device whose kind and nets it shares, so the fingers of XFP_N are listed together as XFP_N. A netlist element that the bench cannot measure (an instance of an unknown model or subcircuit, a three-terminal transistor, an included file) stops the bench, as do a failed ngspice run and a missing or damaged waveform.

The bench prints these figures, in volts:

============================  ==============================================================================
Figure                        Meaning
============================  ==============================================================================
vmax                          largest voltage across any pair of any device, over the four stimuli
vmax_pa, vmax_wake, ...       the same over one stimulus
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

The models read the voltages at the transistor's inner nodes and at rejected time steps as well, so three of their values are a few millivolts higher.

Inner node of the final p stage
-------------------------------

GP is pulled down through XFP_N (gate C) over XFP_C (gate ENLB). When the cell parks, C goes low first and ENLB falls about 2 ns later, so FP floats at VSS when XFP_C turns off, and the charge that XFP_C's gate and channel give up takes FP below VSS. With GP at VDD while parked, XFP_N held 1.628 V at tt. XFP_R, an nmos of 0.3 um on ENL, holds FP at VSS while the cell is parked. It turns on as ENLB falls and is off while the cell runs, so it changes no logic. XFP_N now holds the supply alone while parked, which the sizing counts in the leakage (5 nA more at fast_cold, 27 °C). XE3, which drives ENL, is sized for the added gate.

Largest device voltage on the extracted cell before and after XFP_R, from ``signoff sim signoff/classd_sg13g2.toml stress --corner CORNER`` at commit 4352da0 and on the tree of this change:

==========  ==========================  ==========================  ==============
Corner      Before                      After                       XFP_N
==========  ==========================  ==========================  ==============
tt          1.645 XM_NE vds (burst)     1.644 XM_NE vds (burst)     1.628 to 1.551
slow_hot    1.553 XG_NA vds (wake)      1.553 XG_NA vds (wake)      1.470 to 1.408
fast_cold   1.810 XM_NE vds (disable)   1.810 XM_NE vds (wake)      1.788 to 1.693
sf          1.647 XM_NQ vgb (disable)   1.647 XM_NQ vgb (disable)   1.636 to 1.551
fs          1.657 XM_NE vds (burst)     1.656 XM_NE vds (burst)     1.619 to 1.549
==========  ==========================  ==========================  ==============

Open
----

device_vmax is met at slow_hot only, and device_vmax_fast_cold is missed. Both stay in ``signoff/pending``. Two causes remain.

The master's inner node M1 sits between XM_NE (EN) and the devices on QM and on IN and ENLB, all of which are off while the cell is parked, so the fall of EN and then of QM and ENLB leave it below VSS (XM_NE 1.644 V at tt and 1.810 V at fast_cold). A pmos that pulls M1 to VDD while EN is low was tried on the schematic and failed, because the nmos above and below cannot hold a node at VDD once that pmos is off: IN's rise coupled M1 to 2.02 V at tt on the burst stimulus. Moving XM_NE to the bottom of the stack, with the devices on QM and on IN and ENLB above it and an nmos on ENL beside it, keeps M1 at VSS while parked and leaves the logic as it is, because ENL is high only while the upper devices are off. On the schematic, XM_NE then left the list of devices over 1.6 V at tt. The same reordering of the slave's stacks moved the problem to XS_NI (1.78 V at tt), because S1 floats at VSS when SLB falls while IN is low. Neither change is drawn yet. The synchroniser's layout places each device in a column with one of the other polarity on the same gate, and the nmos on ENL has no such partner.

The other devices over the limit are inverter and gate outputs that overshoot a rail when their input switches. The nodes are D (XE1 and XE2, 1.634 V at tt, where EN's fall moves the channel charge of XE1_N onto a node that only the weak XE1_P pulls up), QM (XM_NQ and XM_IN, 1.639 V), SL and S1 (XS_NB, 1.638 V), N1 (XG_NA and XD1, 1.616 V) and ENC (XS_ON, 1.600 V). Each sees a 30 ps edge of EN or IN, or the edge of a small gate that follows one, and the supply leaves 0.1 V of headroom for the overshoot. The fixes that remain are a larger capacitance on these nodes, or slower edges where the guard times allow it.

Tables
------

.. include:: stress_tables.rst
