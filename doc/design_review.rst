Design review
=============

This table holds every finding against the plan of the class-D unit cell and its tool, from the first review of the plan (R1 to R9), from the second (cases C1 to C3), from the burst stimuli tried on the signed-off cell (B1 and B2), from the review of the repairs (V1 to V3 and V5), from the review of the device-voltage repair (D1 to D8), and from the review of the equation set as built (A1 to A11). Each row gives the failing case as it was found, its severity, what was done about it or why nothing was, and the test, sign-off row or run that covers it. A part that is not built yet is named with the row of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The off-state budget left out the driver. At ff, 1.65 V, 27 °C on SG13G2 the keeper and output pair drew 169 nA and the parked driver 53 to 88 nA more, about half of it gate current of on devices, against the 200 nA limit.
     - high
     - The sizing counts the parked driver: lone off devices at the full supply, stacked ones at half, and the gate current of every on device, from tables taken at each evaluation point. The chain has an odd number of stages, so it parks low and the wide final-stage NMOS devices are off. Every device on a static gate that holds the full supply alone is drawn at the shortest length that the leakage table allows, and only XFN_C needs more than the minimum (0.18 um). The keeper is three 0.5 by 0.5 um diodes a side. The whole cell was simulated in the off state at every evaluation point before the layout (``doc/offstate_sg13g2.md``): 150 nA at fast_cold temp=27 on the schematic, and 147 nA on the extracted cell in the sign-off run of commit 38ef032.
     - Sign-off row leak_off on the extracted cell at every corner at 27 °C; ``tests/test_predictions.py`` (leakage at fast_cold temp=27).
   * - R2
     - The off-state equation could not predict leakage: keeper current from off-device tables about 2000 times low, gate current absent, and on SKY130 a binned model library that signoff does not use.
     - high
     - The keeper diode is characterised as a diode-connected device with its body on its source, the gate current per area of each flavour is tabled, the drain leakage is tabled at every length the sizing can pick and at finger widths from 0.15 to 5 um, and every simulation of the tool loads the model sections that signoff loads (``sicdsize/kits.py``). The off-state solve takes each device's leakage at its own length and finger width. The agreement report made at commit fad120b puts it within 25% of the off bench at all 35 points of the off rows: the largest error is +22.9% (tt sample 11, 22.0 against 17.9 nA), and at fast_cold temp=27 it gives 162 nA against 150 nA. The prediction is high at every point.
     - ``tests/test_predictions.py`` at tt and fast_cold temp=27; ``tests/test_handcalc.py``, the solve against an ngspice operating point of a stack with and without the keeper; ``tests/test_kits.py`` for the model sections; the agreement report (``sicdsize report``, which ``make test`` runs; ``doc/agreement_sg13g2.md``) at all 35 points of the off rows.
   * - R3
     - The refinement never saw the binding leakage point: leak_off is judged at 27 °C at every corner, so at ff, 1.65 V, 27 °C, which none of the five corners is.
     - high
     - The evaluation points are built from the limits file as signoff expands it: every corner, each row's at conditions, and the mismatch samples at tt (``sicdsize/points.py``). The sizing picks its keeper against the leak_off points.
     - ``tests/test_points.py``: the list holds ff, 1.65 V, 27 °C, and a worst value that exists only under an at condition is picked.
   * - R4
     - The search settles on the pout_ratio limit, and wiring pushes it under: 0.704 at slow_hot becomes 0.696 with 0.5 ohm in each supply.
     - high
     - The refinement is not built yet (``sicdsize:tool:refine``). The first equation set sizes the output pair for pout_ratio 0.78 at slow_hot on the schematic, which leaves room for wiring, and carries a wiring allowance on every driver net and on OUT. ngspice gives 0.782 there on the schematic and 0.752 on the extracted cell (sign-off run of commit 38ef032).
     - Sign-off row pout_ratio on the extracted cell; the guard bands and the wiring allowance come with the refinement.
   * - R5
     - wake_t90 could not fail: the reference swing was the bench's own last period, and a cell that never woke reported one period.
     - medium
     - The reference is the mean swing of the last four periods before EN falls, 20 ns after it rose, and no figure is printed unless that swing is at least 80% of the supply.
     - ``tests/test_wake_post.py``: a waveform that never wakes, one that reaches 90% at 10.1 ns, and a garbled or empty file each fail.
   * - R6
     - Disabling at the peak of the load current overstresses the pair: OUT reached 2.24 V and -0.66 V on SG13G2.
     - medium
     - The cell parks through MN. The late disable ENL rises about three load time constants after EN falls (a weak long-channel pull-up charges the gate of XE2), and falls at once when EN rises.
     - Wake bench, stretch row disable_overshoot at every corner; the device-voltage report is not written yet (``sicdsize:doc:datasheet_sg13g2``).
   * - R7
     - Short-circuit power was counted twice in the efficiency equation.
     - low
     - The driver's short-circuit power is a fitted share of its switching power and is part of P_drv. The output pair's crowbar P_cb is its own term, from a table of a pair slice against guard time, and the efficiency's denominator adds P_out (1 + R_on / R), P_D, P_cb and P_drv once each. The short-circuit share makes the driver power 14% to 17% high at every corner but slow_hot (A2), and the crowbar term is low (A3).
     - ``tests/test_equations.py``: the efficiency with both terms against a hand calculation, the share and the crowbar table; the agreement report on driver power; ``tests/test_pa_terms.py``, the output stage's loss at tt against the pa condition.
   * - R8
     - Driver power measured with the drains at DC misses the Miller charge, 27% at slow_hot.
     - low
     - The gate charge per width is taken between two operating points with the drain moving opposite the gate, so it holds the Miller charge. The drain charge is taken with the gate held off, because in the chain the driving stage pays the Miller charge (``doc/sizing.rst``); that is right for the driver's nodes and not for OUT (A1).
     - ``tests/test_report.py``: the schematic prediction of driver power against a pa-condition run with the driver on its own supply (``benches/report/pdrv.sp``) at tt; the agreement report at the five points of the pa rows, where the largest error is +17.0% at sf (report made at commit fad120b).
   * - R9
     - CI time holds only with a bounded step: a finger-level pa run took 21 s at a 4 ps step and 63 s at 1 ps.
     - medium
     - Every transient bench steps at most one hundredth of the carrier period. Halving it at tt on the schematic moved no pa or wake figure by more than 0.1%, except pin_uw, a figure that no row reads, which moved 1.4%. CI prints the time of each step.
     - ``.ci/run`` step times.
   * - C1
     - A disabled unit shorts the shared output of an array: with 31 units on one output, the disabled units hold MN on for about 2 ns while the enabled units' MP pull up against them.
     - high
     - Not built yet: the array is a later release (``sicdsize:release:thermometer_array:park_permit``). Its description carries the rule that a unit parks through MN only when no unit on the same output stays enabled, through a park-permit input of the unit. The pair bench shows the case on two units: at tt the enabled unit's peak supply current rises to 4.57 times its steady peak on the extracted cell, and the pair draws 24 pC more in the 5 ns after the fall than in the 5 ns before it.
     - Stretch row pair_contention of the project's configuration.
   * - C2
     - EN reaches XFP before the chain, so some phases of EN's fall open both power devices: OUT falls to the junction clamp and MP holds about 1.44 times the supply.
     - high
     - Fixed. XFP is gated by ENLB, the complement of the late disable, in place of EN, so MP follows the chain until the chain has parked low, and MN then holds the tank. On the schematic at tt, with EN's fall swept over one carrier period, vpeak_dis_ratio reaches 1.439 with XFP gated by EN and at most 1.031 with ENLB; on the extracted cell it is at most 1.055.
     - Binding row disable_phase of the project's configuration, eight phases at tt.
   * - C3
     - The optimiser can move driver power into the ideal IN source, where drain_eff does not count it.
     - medium
     - The sizing holds the gate capacitance on IN under a limit of the kit (5 fF on SG13G2; the chain and the synchroniser's IN gates take 4.985 fF). The pa bench prints the power delivered by the IN source and the efficiency with it counted. The refinement, which must hold the same limit and score that efficiency, is not built yet (``sicdsize:tool:refine:in_power``).
     - Binding row drain_eff_in of the project's configuration.
   * - B1
     - A re-enable inside the late-disable window overstresses MP. EN falls, stays low for 0.2 to 10 ns and rises while GN is still releasing MN, so GN snaps low and GP falls while OUT floats near 0 and the GP edge couples OUT to -0.33 V. On the extracted cell at tt MP reached 1.140 of its steady peak (t_off 3 ns, a quarter period after the carrier's phase 0) and 1.135 after a 200 ps glitch; on the schematic 15 of 36 runs exceeded 1.10, up to 1.204 at tt and 1.142 at fast_cold. F2 below is the same case.
     - high
     - Fixed. An enable synchroniser (``doc/bursts.rst``) lets a rising EN reach the input gate only at a falling edge of IN and only once ENLB is high, so MN holds OUT until the first MP half period, and a falling EN resets it at once. XE2_N and XE3_P, which carry only the late disable's slow edges, drive with a late taper of 16, which keeps their gate current while parked small and leaves leak_off where it was with the synchroniser's devices added (149.9 nA at fast_cold temp=27 on the schematic, 150.3 nA before). On the schematic, with the whole sweep at every corner, the worst ratio is 1.085 (slow_hot, a quarter period); on the extracted cell it is 1.036 over the whole sweep at tt and 1.075 at slow_hot for the three cases that are worst at tt (sign-off run of commit 38ef032).
     - Project rows reenable_overshoot (the whole sweep at tt) and reenable_overshoot_corners (its three worst cases at the other corners); ``tests/test_burst.py`` for the bench's cases.
   * - B2
     - The off-state split is reached only microseconds after a disable. MN's hold empties the load's series capacitor, and only the keeper's tens of nA and the power pair's leakage charge it back: MP held 0.654 of the supply 1 us after EN fell at tt, and OUT reached 0.40 of the supply 1.85 us (tt) and 3.19 us (slow_hot) after it. The split rows are judged at the operating point, so no bench saw it.
     - medium
     - Bounded, not changed in the circuit. The limit on the recovery, 15 us, follows from the shortest off interval of a low-duty-cycle radio (``doc/bursts.rst``), and the recovery meets it with room at every corner (0.69 to 5.07 us on the schematic, fs slowest; 0.83 to 6.16 us on the extracted cell in the sign-off run of commit 38ef032). A switched precharge of OUT would add a device and its drain capacitance on OUT, which the pa rows pay at every corner, and its leakage to leak_off, for a margin that the limit does not ask for. The sizing predicts the recovery from the keeper's and the pair's currents.
     - Project row split_recovery at every corner; ``tests/test_predictions.py`` holds the sizing's prediction to the recover bench at tt; ``tests/test_recover_post.py`` for the bench's measurement.
   * - V1
     - Inner stack nodes are coupled below VSS, so driver devices exceed the models' 1.6 V at the nominal supply. On the extracted cell at tt on the burst stimulus, XFP_N held 1.627 V (FP at -0.12 V for over 20 ns of a parked interval) and XM_NE 1.668 V (M1 at -0.16 V), and the models' SOA check (SWSOA=1) flagged XFP_N on the disable stimulus. The stress bench, once written, found more: at tt 14 devices over 1.6 V, up to 1.645 V, several of them on nodes that a 30 ps edge of EN or IN takes beyond a rail (D, QM, QMB, N1, SLB).
     - high
     - The stress bench (``benches/stress.py``) and the row device_vmax, 1.6 V at tt, slow_hot, sf and fs on the extracted cell (``doc/stress.rst``). On the disable stimulus at tt it named the same 11 devices over 1.6 V as the models' check (``scripts/soa-compare`` on the cell of 4352da0). Every inner node was mended by the order of its stack, a small holding device or capacitance: XFP_R holds FP and XM_NR holds M1 (with XM_NE moved to the foot of the master's stack), XS_NS holds S1, XS_PQ moved to the top of its stack for S2 with a wider XS_PB to hold SL, MOS capacitors on G1 (XG_C) and D (XE1_C), and wider holding devices on QM, QMB, N1, SL and SLB. The largest device voltage went from 1.645 to 1.589 V at tt, from 1.647 to 1.595 V at sf and from 1.657 to 1.586 V at fs in the sign-off run of the final cell, which passes whole. The cell grew from 2675.6 to 3133.3 um2, and pout_ratio fell from 0.7521 to 0.7436 at slow_hot (``doc/stress.rst``).
     - device_vmax in the sign-off run; ``tests/test_stress.py`` (the device list of the committed and an extracted netlist, values just under and over 1.6 V, the worst of two devices in both orders, RMS against a hand calculation and ngspice's own measure, a damaged or missing waveform); ``tests/test_soa_compare.py``.
   * - V2
     - device_vmax left fast_cold unjudged, where the coupling is strongest (XFP_N 1.787 V and XM_NE 1.810 V), and read only Vds, Vgs and Vgd, while the models limit the body pairs too.
     - high
     - The row device_vmax_fast_cold holds 1.76 V at fast_cold (1.6 / 1.5 of its 1.65 V supply). The bench measures all six pairs, and 8 of the 13 devices over 1.6 V at tt with XFP_R alone had their largest voltage on a body pair (among them XM_NQ and XE2_P on Vgb, XM_IN and XE1_P on Vdb). The device list is read from the netlist under test. At fast_cold the largest device voltage went from 1.810 to 1.751 V. XG_C at twice and at three times the gate area of the nmos on G1 left 1.7602 V and 1.780 V at fast_cold, so it is five times.
     - device_vmax_fast_cold in the sign-off run; ``tests/test_stress.py``.
   * - V3
     - The layout generator refused a record that the sizing writes. Sized at a 120 ohm load and a higher supply, the record had 3 chain stages and 4 keeper diodes of 1 by 0.5 um a side, and ``make build`` stopped with ``no room for the keeper columns between MN and the right end of the cell``. The keeper columns had one place, right of MN under MP, which only the committed cell's three small diodes fit. The refinement, which lays out the record it picks, would have stopped the same way.
     - high
     - The floorplan follows the record. The keeper columns stay right of MN under MP where they fit, and otherwise stand beside the power pair, clear of MP's well, reaching from rail to rail, with the channel between the rows grown where even that is short. Two DRC errors that only the larger diodes showed were mended: a gate strap over 1 um long beside the VSS tap now keeps the 0.22 um of M1.e, and the OUT line between the columns keeps Via2's end caps where the via ends it. A record that cannot be placed (keeper halves of unequal count, diodes of unequal shape) stops with one line that names the device, before any file is written, and ``sicdsize place`` and ``placement.place`` run the placement in memory for the refinement. ``--limits``, ``--record``, ``--to`` and ``--set`` size, build and report at another condition or bound without touching ``signoff/``. The committed cell is drawn exactly as before (a layout comparison of the GDS before and after gave no difference). The equation set refuses 40 ohm at the specified supply, because no keeper holds the split and leak_off's margin beside the wider pair, so that record holds its keeper by ``--set`` (``doc/range.rst``).
     - ``make range``, which ``make test`` and so CI run: the records at 40, 77.5 and 150 ohm and at each bound of the searched variables (``tests/cases/records/range/``), each built and through ``signoff run --only drc,lvs``; ``tests/test_range.py`` (placement of every record, the keeper's place, a record that cannot be placed, no file written); ``tests/test_options.py`` (the options and their bad input, and each range record is what its command writes).
   * - V5
     - Two commands on one kit collide in its build folder. Two ``make run`` started at once from an empty ``build/`` shared ``characterise/runs``, ``staging`` and ``build/signoff``, and the first stopped with ``029_sf_temp_85/sweep.txt was not written`` because the other had emptied that run folder. ``signoff run`` reads the GDS and the netlist for minutes while a ``sicdsize build`` can rewrite them, ``signoff extract`` writes ``build/extracted/classd_unit.spice`` for either kit, and a lock that only an interrupt handler removes stays behind when its holder is killed. An interrupted characterisation went on with its queued runs for 66 s and ended in a traceback.
     - medium
     - Every ``sicdsize`` command and every make target holds a ``flock`` on ``build/<kit>/.lock`` for as long as it runs (``sicdsize/lock.py``). The outermost make takes the folders of its goals, the sign-off and extraction targets included, and becomes the make that does the work; the commands and makes that it starts pass, and a second command stops at once with one line that names the holder's process id. The kernel drops the lock with its last holder, and the ngspice runs that a command starts hold it while they live. ``make extract`` writes into ``build/<kit>/extracted/``. An interrupt cancels the queued runs, kills the running ones by their process ids, stores nothing and ends with one line and exit status 130 (143 for SIGTERM).
     - ``tests/test_lock.py``: SIGINT and SIGTERM to a characterisation whose stand-in runs sleep, a second ``sicdsize`` and a second ``make run`` while a command or a make holds the lock, a holder killed with SIGKILL (refused while its runs live, passed after), nested commands, and a marker of a process that is no ancestor; ``tests/test_bad_input.py`` for an interrupted cache write.
   * - E1
     - Four statements claimed more than the extracted cell holds: IN pin capacitance, a full first MP half period, a 2 ns hold of MN, and the split's recovery between corners.
     - medium
     - Restated.
     - No row.

Review of the change to XFP's gating
------------------------------------

Gating XFP with ENLB in place of EN changes the architecture, so the change had a separate review that looked for failures with schematic runs on SG13G2 at tt, slow_hot and fast_cold; it ran no extracted netlist, no mismatch and no SKY130. With EN's fall swept over 40 phases at tt the worst power-device voltage ratio was about 1.03, where the plan's wiring reached OUT = -0.681 V and 2.181 V across MP; the off state, EN glitches of 30 ps to 3.6 ns and the static enable nets during pa held. The findings below are not caused by the change, and each is kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - The output pair conducts together on every falling OUT edge: GN crosses half supply 5.8 ps before GP at tt, and both devices carry about 18 mA for a few picoseconds, about 1.6 mW of the 13 mW supply power. A weaker GN pull-up raises de to about 0.40 but drops pout_ratio at slow_hot to 0.72.
     - medium
     - Not fixed: the skew of the final stages is a sizing variable that the refinement trades against pout_ratio at slow_hot (``sicdsize:tool:refine``). drain_eff_50 stays unmet while it stays.
     - Sign-off rows drain_eff and pout_ratio on the extracted cell.
   * - F2
     - The wake overshoot exceeds the 1.10 of step_overshoot at EN phases and start states that the wake bench does not try: 1.135 at slow_hot with EN's rise moved by 7/16 period, and up to 1.177 at tt when the cell wakes 10 ns after a disable, while the keeper has not yet brought OUT back to half supply.
     - medium
     - Fixed with B1 by the enable synchroniser: the cell now starts at the same phase of IN whatever the phase of EN, and the wake 10 ns after a disable is a case of the burst sweep.
     - Project rows reenable_overshoot and reenable_overshoot_corners; stretch row step_overshoot.
   * - F3
     - The late-disable delay was recorded as its 2 ns target, while EN to ENL measured 3.34 ns at tt and 5.0 ns at slow_hot.
     - low
     - The record now gives the target and the equation's prediction apart, and the weak pull-up's length is interpolated in its current table. The prediction leaves out the delay of XE2 and XE3 and the falling current of the weak pull-up, so it reads low.
     - Wake bench, disable_overshoot. No test compares the recorded delay with a simulation: the agreement report covers on-resistance, driver power and leakage only, so this prediction stays unchecked.
   * - F4
     - The plan's leakage rules are not all met, though leak_off is: at ff, 1.65 V, 27 °C, on the sizing of the time of the review, MP leaks 60 nA against its 20 nA share, the gate current of on devices is about 34 nA against 30, and XD3_P of the chain leaks 14 nA holding the full supply alone.
     - low
     - MP stays at 0.13 um because the longer channel would cost about 1.8 times its gate capacitance and the drain_eff row has no room for it. The chain's last stage switches at the carrier and stays short. Every device on a static gate that holds the full supply alone is drawn at the shortest length that keeps it under 10 nA at the leak_off points, and only XFN_C needs 0.18 um. The total, 147 nA on the extracted cell (sign-off run of commit 38ef032), meets the 200 nA row.
     - Sign-off row leak_off; stretch row leak_hot, unmet at 85 °C.

Review of the enable synchroniser
---------------------------------

The synchroniser of B1 changes the architecture, so it had a separate review, which looked for failures with schematic runs on SG13G2 with the burst, wake and disable stimuli and the off state. Its findings come from tt, slow_hot and fast_cold; which other corners it ran is not recorded. It ran no extracted netlist and no SKY130. It reviewed the first version of the synchroniser, in which the slave drove ENC directly, the synchroniser's devices were all at latch size and the late disable's slow edges were at hold size. S1 to S3 led to the present sizing and to the buffer on ENC.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - A master that is set close to a falling edge of IN leaves a slow slave undecided at the next rising edge, so ENC rises while IN is high and the chain starts with a runt. At slow_hot the re-enable ratio exceeded 1.10, up to 1.164, in a window of about 12 ps of EN's rise time in every period.
     - high
     - The set paths of both latches are twice the latch size, the slave's rising path four times, the slave's IN gate takes what the IN limit leaves, and ENC is buffered. On the schematic at slow_hot the ratio now reaches 1.10001 at one step of a 0.02 ps scan of EN's rise time and stays under 1.10 elsewhere (``doc/bursts.rst``). The residual is not removed.
     - A bisection of EN's rise time on the schematic at slow_hot, run once; no row, because the sweep's fixed cases do not fall in the window.
   * - S2
     - The slave took 301 ps at slow_hot to pass the master's decision on, more than half a period, so a wake could start a period late or on a runt.
     - medium
     - Fixed with S1 by the stronger set path and the buffer.
     - Binding row wake_t90; project rows reenable_overshoot and reenable_overshoot_corners.
   * - S3
     - With XE2_N and XE3_P at hold size, ENL rose 5 ns after EN fell at tt and 7.4 ns at slow_hot, so MN stayed on well beyond the late-disable target while the cell was meant to be parked.
     - medium
     - XE2_N and XE3_P drive with the late taper of 16. On the schematic ENL now rises 2.50 ns after EN falls at tt and 3.69 ns at slow_hot (3.34 and 5.0 ns before the synchroniser, F3).
     - Wake bench and disable_overshoot; recover bench.
   * - S4
     - A parked cell with IN running draws 191.7 nA at fast_cold temp=27 against 165 nA with IN static.
     - medium
     - Not fixed, and its cause was not analysed. The specification's off state holds IN static, as the off bench does.
     - No row. The off bench holds IN static, as the specification's off state does.
   * - S5
     - t90 is three periods in place of two at some phases of EN, because the synchroniser waits for the next edge of IN.
     - low
     - Accepted. The latency of one to two periods is the cost of starting every burst at a fixed phase of the carrier; the wake bench's phase is the specification's.
     - Binding row wake_t90 at the specified phase.
   * - S6
     - The gate capacitance on IN is close to the kit's limit, 4.985 of 5 fF, so the chain has no room to grow.
     - low
     - Accepted. The sizing gives the slave's IN gate what the chain leaves and fails if the chain does not fit.
     - ``tests/test_sizing.py``; project row drain_eff_in.
   * - S7
     - A disable just after a rising edge of IN leaves a runt on GP, and MP reaches 1.097 of its steady peak at slow_hot.
     - medium
     - Not fixed. The old cell gave 1.095 in the same case on the schematic, so it is not caused by the synchroniser. The phase sweep of the disable row runs at tt only.
     - Project row disable_phase at tt; locked stretch row disable_overshoot at every corner at its phase.

The synchroniser as built, with the buffer on ENC, the stronger set and reset paths and the late taper, had a second, separate review on the schematic of the sizing record of commit 81b9a52. It ran the burst, wake and recover benches at the five corners and at points outside them (the slow_hot models and supply at 27 °C and -40 °C, tt, sf and fs at -40 °C), EN glitches from 20 ps to 5 ns at many phases, random EN codes with symbols of 1.25 to 2.5 ns, IN stopped high and low, and power-up with EN high. It ran no extracted netlist, no mismatch, no pair or pa bench and no SKY130. Every row held at the five corners. Its findings are below. After the review the slave's rising path was drawn stronger (XS_PQ and XS_IN from 0.6 to 1.2 um, XS_OP from 0.77 to 1.16 um), which the review did not see; T4's band on the present record is described in ``doc/bursts.rst`` (row E1).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - T1
     - A wake from the settled off state overshoots at the slow models below 85 °C. MN turns on as soon as EN rises, and the first MP half period follows one to two periods later, so the tank rings freely for a time that depends on EN's phase against IN. At the slow models, 1.35 V and -40 °C, 11 of 16 phases of EN exceed 1.10, up to 1.147 (1.088 before the synchroniser); at 27 °C 1.122; at slow_hot 1.099.
     - medium
     - Not fixed. The point is outside the specification's corners, where every row holds. The fix that the review suggests is to turn MN on at a fixed phase of IN as well, by releasing ENL's fall from the synchroniser, and to add the cold slow points and a phase sweep to the wake rows.
     - No row: the specification's corners do not pair the slow models with a low temperature. The locked stretch row step_overshoot runs at the specified phase.
   * - T2
     - A re-enable after a short disable exceeds 1.10 at the slow models below 85 °C: 1.106 at 27 °C and 1.129 at -40 °C with the burst bench (1.266 at -40 °C before the synchroniser).
     - medium
     - Not fixed, for the reason of T1. The synchroniser lowers the ratio there but not under the limit.
     - No row at these points; reenable_overshoot and reenable_overshoot_corners at the specification's corners.
   * - T3
     - The split's recovery is slow when cold: 19.6 us at the slow models and 27 °C, 10.7 us at tt and -40 °C, and at -40 °C with the slow or fs models MP still holds 0.72 or 0.60 of the supply when the 30 us run ends. The DC split at -40 °C is 0.48 to 0.52.
     - medium
     - Not fixed. The keeper and the pair's leakage that recharge the load's series capacitor fall steeply with temperature; the specification's corners are at 27 °C or above, except fast_cold, where the fast models keep the currents up. A timed precharge of OUT after MN's release is the fix the review suggests, and B2 gives its cost.
     - No row at these points; split_recovery at the specification's corners.
   * - T4
     - ENC can rise while IN is high. The slave needs 125 to 135 ps of the 208 ps low half period at the slow models, which leaves the master about 75 ps, so a band of EN's rise time of about 3 ps in every period at slow_hot (0.25 ps at fs, 0.1 ps at tt) gives a short first MP pulse: 169.5 ps in place of 210.7 ps at slow_hot, with a ratio of 1.087 and a peak supply current of 1.044 of its steady value.
     - low
     - Not fixed; the ratio stays under 1.10 in every case tried. A faster slave or a start one period later would remove it.
     - No row; reenable_overshoot at the specification's corners.
   * - T5
     - ``doc/bursts.rst`` said that ENC changes only while IN is low and that t90 stays at two periods at every corner.
     - low
     - Corrected with T4 and with the extracted wake figures.
     - This page and ``doc/bursts.rst``.

Review of the device-voltage repair
-----------------------------------

The repair of V1 and V2 adds devices to the driver and reorders three of its stacks, so it had a separate review by a fresh reviewer of the work tree before the last round of changes. The reviewer ran the stress bench on the extracted cell at tt and fast_cold, the disable sweep of eight phases at tt on the extracted cell, the off bench at fast_cold at 27 °C, a C-V run of the two capacitor polarities, and a sweep of 80 EN cases (16 rise and fall phases, short low pulses while running, short high pulses while parked) on the schematics of the new and the old cell at tt and slow_hot. It ran no mismatch, no sf or fs and no SKY130, and the sweeps of EN were not run on the extracted cell. The fixes and what was measured after them are in ``doc/stress.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - The asynchronous reset was slower: EN's fall reached ENC in 186 ps against 133 ps at tt, and 272 ps against 196 ps at slow_hot, because SLB rose through XS_IP at the latch size into the wider ENC buffer. A disable at EN phases that the old cell passed cleanly left a runt on C (78 ps at tt, GP down to 0.38 V).
     - medium
     - XS_IP twice the latch size: 156 to 161 ps at tt and 227 to 233 ps at slow_hot on the schematic of the final record. The runt windows of finding S7 are still there and have moved: at tt the new cell takes GP down to 0.35 V with EN falling at 0.125 of a period, the old one at 0.1875, and at slow_hot the new cell takes GP to about 1.0 V at phase 0. Not removed.
     - disable_phase (eight phases at tt) and the burst rows on the extracted cell; the sweep of EN was run once with scratch scripts and has no row.
   * - D2
     - The master set more slowly on a wake. With EN rising at 0.375 and 0.4375 of a period, QMB dipped to 0.76 V and recovered and the cell started a period later, because XM_PQ and XM_PL at three times the latch size fought the set path while ENLB rose.
     - medium
     - XM_PL is back at the latch size. The final cell still starts a period later in the same two cases at tt on the schematic, because D, with XE1_C, falls more slowly after EN's rise, so ENLB rises later and ENL falls 110 ps after EN against 90 ps. wake_t90 allows 10 ns. A master set close to IN's fall is the mechanism of S1, whose window was not measured again.
     - wake_t90 and the burst rows on the extracted cell; no row for the window of S1.
   * - D3
     - XE1_C was an nmos with its channel on VSS, depleted while D is near VSS: 3.8 fF there against 13.6 fF at 1.5 V, so D's dip barely changed, while the full capacitance slowed D's fall when EN rises.
     - medium
     - XE1_C is a pmos with its channel on VDD, 12.6 fF at D = 0 V for the same area, and XG_C is drawn the same way.
     - device_vmax at every corner.
   * - D4
     - The off-state current rose from 149.9 to 173.5 nA at fast_cold, 27 °C, on the schematic (170.7 nA extracted), against the 200 nA of leak_off. XFP_R and XM_NR remove two stacks, and several devices that are off while parked are wider.
     - medium
     - Kept: leak_off is met at 158.4 nA in the sign-off run of the final cell. The case of finding S4, a parked cell with IN running, drew 191.7 nA before this change and was not measured again.
     - leak_off on the extracted cell.
   * - D5
     - The stress bench ran the disable and burst decks only at their default EN phase, while disable_phase and reenable_overshoot let the power devices reach 1.10 of their steady peak, about 1.65 V.
     - medium
     - The disable deck now runs at four phases of the carrier. The burst deck still runs at one phase and the sweeps of the phase rows at tt only; the power devices' figure there is the ratio, not the voltage.
     - device_vmax on the seven runs of the stress bench.
   * - D6
     - The pa deck ran twice inside the stress bench, because ngspice's batch mode runs a deck's own analysis again after a control block.
     - low
     - The control block that the bench adds ends with quit.
     - ``tests/test_stress.py``.
   * - D7
     - The comments claimed that the restore devices leave the logic as it was. EN pulses shorter than about 0.1 ns no longer reset the slave, and the delays through the synchroniser moved.
     - low
     - The comments and ``doc/stress.rst`` say that the steady states and the ordered sequences are unchanged, and give the measured differences.
     - The sweep of EN, run once.
   * - D8
     - The substrate tap added under the synchroniser's nmos row for LU.b is a single contact of 0.5 by 0.5 um, and the lone devices leave gaps in the opposite rows.
     - low
     - Kept: LU.b is met by distance and LVS and DRC pass. A tap along the whole row is left for a later layout change.
     - drc in the sign-off run.

Review of the equation set
--------------------------

The characterisation, the equations and the predictions of issue 3 had a separate review by a fresh reviewer, who ran schematic decks on SG13G2 at the five power corners against the device tables of the branch at commit 52cd4c7 and read the changed code and tests. It did not run the characterisation, the sizing, signoff or any extracted netlist. The fixes below are in commit dd689ca; the cell itself did not change, because the re-sizing gives the same devices.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - A1
     - The drain charge with the gate held off is wrong at OUT, where the gate of the device turning on still moves while OUT moves and OUT floats during a positive guard. With the load removed, the output stage draws 1.589 mW at tt against 1.135 mW of P_D and P_cb; the pair slice at its 150 ps reference draws 1.35 times the gate-off drain charge.
     - medium
     - Not fixed. OUT's switched charge would come from the pair slice's own supply charge in place of C_D VDD^2 fc. In the pa condition the output stage's loss beyond P_out is predicted 13% low at tt.
     - ``tests/test_pa_terms.py``: the output stage's loss at tt within 25% of the pa condition (1.52 against 1.75 mW).
   * - A2
     - The short-circuit share makes the driver power 14% to 17% high at tt, fast_cold, sf and fs, while the charge tables alone are within 4% of the driver on its own supply at every corner. The share is fitted on a FO4 inverter fed by a like stage and applied to every driver node, most of whose charge sits on GP and GN.
     - medium
     - Not fixed. A fit on the final stages and the chain apart, in the pa condition, is the suggested fix. The driver power stays within the 25% of the agreement report (largest +17.0% at sf, report made at commit fad120b).
     - The agreement report on driver power.
   * - A3
     - The crowbar table does not describe the cell's edges: the two edges of the pair differ (2.13 against 1.11 fC/um at -10 ps), the cell's gate edges take 34 to 89 ps against the table's 50 ps ramps, and the 150 ps reference lets OUT float to 1.87 V and -0.41 V, so the table reads below zero at 10 and 20 ps. The slice gives 0.18 to 0.39 mW at tt against the predicted P_cb of 0.06 mW.
     - medium
     - Not fixed. Negative values are kept rather than clamped, so the record shows P_cb below zero at slow_hot (-0.006 mW). Each edge tabled apart with the final stages' predicted ramps, and no subtraction of a floating reference, is the suggested fix.
     - ``tests/test_pa_terms.py``, through the output stage's loss.
   * - A4
     - The guard-time equation predicts the rising guard 2 to 12 ps long and the falling guard with the wrong sign at tt, fast_cold and fs. Its test ran at tt only and passed with the falling guard reversed.
     - medium
     - The test runs at the five power corners, 10 ps on the rising guard and 5 ps on the falling one. It lists two misses, the rising guard at slow_hot (31.5 against 19.8 ps) and the falling guard at fs (1.9 against -3.3 ps). The falling guard lies within a few ps of zero, so its sense is not tested. Fitting the delay and stack factors on the final stages themselves is the suggested fix.
     - ``tests/test_pa_terms.py::test_guard_times``, with the two misses marked as expected failures.
   * - A5
     - The test named for R8 compared the record's driver power, which carries the wiring allowance, with the schematic, and passed because the tolerance was taken on the prediction.
     - medium
     - Replaced by the agreement report's comparison of the schematic prediction with the tolerance on the measurement.
     - ``tests/test_report.py``; the agreement report.
   * - A6
     - The settling check of a charge sees only DC current after the second operating point, so a path that carries channel current would pass it; the paths as built carry none.
     - low
     - Not fixed. A second conduction-free path in the reverse order, with agreement within 1%, is the suggested check.
     - None.
   * - A7
     - Negative crowbar values were clamped to zero and neither the crowbar nor the short-circuit share was checked, so a failed fit would pass silently.
     - low
     - The characterisation stops when the share lies below -0.05 or the slice shows no crowbar at -40 ps, and negative values are kept.
     - ``tests/test_characterise.py``: a share just inside and one past the floor, and a slice without crowbar.
   * - A8
     - The leakage fell back to the widest finger when no finger width was given, up to twice off for narrow fingers.
     - low
     - The finger width is a required argument.
     - ``tests/test_predict.py``: a narrow finger leaks as its own table says.
   * - A9
     - The crowbar table of a test ended at zero, so holding the last value and returning zero looked alike, and the test of the efficiency's terms does not reach ``predict.power``, where the share is added.
     - low
     - The test table ends above zero. The sum in ``predict.power`` has no test of its own.
     - ``tests/test_equations.py``.
   * - A10
     - The inverter hand calculation passes with either drain charge, so it does not support the choice of the gate-off drain charge.
     - low
     - The choice rests on the driver run on its own supply (``doc/sizing.rst``), not on this test.
     - None.
   * - A11
     - R7 and R8 of this table were stale.
     - low
     - Rewritten.
     - None needed.

