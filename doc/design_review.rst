Design review
=============

This table holds every finding against the plan of the class-D unit cell and its tool, from the first review of the plan (R1 to R9), from the second (cases C1 to C3) and from the burst stimuli tried on the signed-off cell (B1 and B2). Each row gives the failing case as it was found, its severity, what was done about it or why nothing was, and the test, sign-off row or run that covers it. A part that is not built yet is named with the row of ``signoff/pending`` that keeps it open.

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
     - The sizing counts the parked driver: lone off devices at the full supply, stacked ones at half, and the gate current of every on device, from tables taken at each evaluation point. The chain has an odd number of stages, so it parks low and the wide final-stage NMOS devices are off. Every device on a static gate that holds the full supply alone is drawn at the shortest length that the leakage table allows, and only XFN_C needs more than the minimum (0.18 um). The keeper is three 0.5 by 0.5 um diodes a side. The whole cell was simulated in the off state at every evaluation point before the layout (``doc/offstate_sg13g2.md``): 150 nA at fast_cold temp=27 on the schematic, and 148 nA on the extracted cell in the sign-off run.
     - Sign-off row leak_off on the extracted cell at every corner at 27 °C; ``tests/test_predictions.py`` (leakage at fast_cold temp=27).
   * - R2
     - The off-state equation could not predict leakage: keeper current from off-device tables about 2000 times low, gate current absent, and on SKY130 a binned model library that signoff does not use.
     - high
     - The keeper diode is characterised as a diode-connected device with its body on its source, the gate current per area of each flavour is tabled, and every simulation of the tool loads the model sections that signoff loads (``sicdsize/kits.py``). On SG13G2 the off-state solve gives 162 nA and a split of 0.532 at fast_cold temp=27, where ngspice gives 150 nA and 0.532 on the schematic.
     - ``tests/test_predictions.py`` at tt and fast_cold temp=27; ``tests/test_kits.py`` for the model sections. The agreement report at every evaluation point is not built yet (``sicdsize:tool:agreement_sg13g2``).
   * - R3
     - The refinement never saw the binding leakage point: leak_off is judged at 27 °C at every corner, so at ff, 1.65 V, 27 °C, which none of the five corners is.
     - high
     - The evaluation points are built from the limits file as signoff expands it: every corner, each row's at conditions, and the mismatch samples at tt (``sicdsize/points.py``). The sizing picks its keeper against the leak_off points.
     - ``tests/test_points.py``: the list holds ff, 1.65 V, 27 °C, and a worst value that exists only under an at condition is picked.
   * - R4
     - The search settles on the pout_ratio limit, and wiring pushes it under: 0.704 at slow_hot becomes 0.696 with 0.5 ohm in each supply.
     - high
     - The refinement is not built yet (``sicdsize:tool:refine``). The first equation set sizes the output pair for pout_ratio 0.78 at slow_hot on the schematic, which leaves room for wiring, and carries a wiring allowance on every driver net and on OUT. ngspice gives 0.782 there on the schematic and 0.752 on the extracted cell.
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
     - The first equation set has driver power as CV^2 f alone, with no short-circuit term, so nothing is counted twice. The separate short-circuit and crowbar terms are not built yet (``sicdsize:tool:equations``).
     - ``tests/test_equations.py`` holds the efficiency equation to a hand calculation.
   * - R8
     - Driver power measured with the drains at DC misses the Miller charge, 27% at slow_hot.
     - low
     - The gate charge per width is taken with the drain moving opposite the gate.
     - ``tests/test_predictions.py``: predicted driver power against a pa-condition run with the driver on its own supply, at tt.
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
     - The sizing holds the IN capacitance under a limit of the kit (5 fF on SG13G2; the chain gives 2.9 fF). The pa bench prints the power delivered by the IN source and the efficiency with it counted. The refinement, which must hold the same limit and score that efficiency, is not built yet (``sicdsize:tool:refine:in_power``).
     - Binding row drain_eff_in of the project's configuration.
   * - B1
     - A re-enable inside the late-disable window overstresses MP. EN falls, stays low for 0.2 to 10 ns and rises while GN is still releasing MN, so GN snaps low and GP falls while OUT floats near 0 and the GP edge couples OUT to -0.33 V. On the extracted cell at tt MP reached 1.140 of its steady peak (t_off 3 ns, a quarter period after the carrier's phase 0) and 1.135 after a 200 ps glitch; on the schematic 15 of 36 runs exceeded 1.10, up to 1.204 at tt and 1.142 at fast_cold. F2 below is the same case.
     - high
     - Fixed. An enable synchroniser (``doc/bursts.rst``) lets a rising EN reach the input gate only at a falling edge of IN and only once ENLB is high, so MN holds OUT until the first full MP half period, and a falling EN resets it at once. XE2_N and XE3_P, which carry only the late disable's slow edges, drive with a late taper of 16, which keeps their gate current while parked small and leaves leak_off where it was with the synchroniser's devices added (149.2 nA at fast_cold temp=27 on the schematic, 150.3 nA before). On the schematic, with the whole sweep at every corner, the worst ratio is 1.084 (slow_hot, a quarter period); on the extracted cell EXTRACTED_B1.
     - Project rows reenable_overshoot (the whole sweep at tt) and reenable_overshoot_corners (its three worst cases at the other corners); ``tests/test_burst.py`` for the bench's cases.
   * - B2
     - The off-state split is reached only microseconds after a disable. MN's hold empties the load's series capacitor, and only the keeper's tens of nA and the power pair's leakage charge it back: MP held 0.654 of the supply 1 us after EN fell at tt, and OUT reached 0.40 of the supply 1.85 us (tt) and 3.19 us (slow_hot) after it. The split rows are judged at the operating point, so no bench saw it.
     - medium
     - Bounded, not changed in the circuit. The limit on the recovery, 15 us, follows from the shortest off interval of a low-duty-cycle radio (``doc/bursts.rst``), and the recovery meets it with room at every corner (0.69 to 5.07 us on the schematic, fs slowest; on the extracted cell EXTRACTED_B2). A switched precharge of OUT would add a device and its drain capacitance on OUT, which the pa rows pay at every corner, and its leakage to leak_off, for a margin that the limit does not ask for. The sizing predicts the recovery from the keeper's and the pair's currents.
     - Project row split_recovery at every corner; ``tests/test_predictions.py`` holds the sizing's prediction to the recover bench at tt; ``tests/test_recover_post.py`` for the bench's measurement.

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
     - Wake bench, disable_overshoot; the delay's agreement check comes with the agreement report (``sicdsize:tool:agreement_sg13g2``).
   * - F4
     - The plan's leakage rules are not all met, though leak_off is: at ff, 1.65 V, 27 °C, on the sizing of the time of the review, MP leaks 60 nA against its 20 nA share, the gate current of on devices is about 34 nA against 30, and XD3_P of the chain leaks 14 nA holding the full supply alone.
     - low
     - MP stays at 0.13 um because the longer channel would cost about 1.8 times its gate capacitance and the drain_eff row has no room for it. The chain's last stage switches at the carrier and stays short. Every device on a static gate that holds the full supply alone is drawn at the shortest length that keeps it under 10 nA at the leak_off points, and only XFN_C needs 0.18 um. The total, 148 nA on the extracted cell, meets the 200 nA row.
     - Sign-off row leak_off; stretch row leak_hot, unmet at 85 °C.
