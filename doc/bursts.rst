Burst operation
===============

The unit cell is switched in and out. A low-duty-cycle radio parks it between bursts, and in the later array each EN is one bit of an amplitude code, so EN can fall and rise again within nanoseconds. This page describes how the cell enters and leaves the parked state, the two benches that try it, and the limit on the time the off-state split takes to return.

Enable path
-----------

EN reaches the cell by two paths.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Path
     - EN falls
     - EN rises
   * - late disable (XE1 to XE3, nets D, ENLB, ENL)
     - D rises through the weak pull-up XE1_P, so ENLB falls and ENL rises some load time constants later (2.54 ns at tt, see Device voltages). MN's gate then discharges through XFN_H alone, so MN is released later still.
     - D falls at once through XE1_N, ENL falls and MN is held on again through XFN
   * - synchroniser (XM and XS, nets QM, QMB, SL, SLB, ENC)
     - ENC falls within a period whatever IN does, the input gate XG parks the chain low, MP is released and MN takes OUT
     - the master sets while IN is high and ENLB is high, the slave passes it on at the next falling edge of IN, and the chain starts at the rising edge after that

The master is a set-reset latch ``QMB = not(EN and (QM or (IN and ENLB)))`` with ``QM = not QMB``. The slave is ``SL = not(QMB or (SLB and IN))`` with ``SLB = not SL``, and a buffer inverter drives ``ENC = not SLB``. SL therefore starts to rise only while IN is low, when the input gate ignores ENC, and a decision of the master close to an edge of IN has what the slave leaves of the low half period to settle before it can reach the chain. With the slave at latch size the slave and the buffer took 125 to 135 ps of the 208 ps at the slow models, so ENC could still rise after IN when the master decided late: in a band of EN's rise time of about 3 ps in every period at slow_hot the first MP half period was cut short, to 169.5 ps, with a ratio of 1.087 (design review, T4). The slave's rising path is now drawn stronger. On the extracted cell at slow_hot ENC still rises with IN's rising edge, so the first MP half period is short at most phases of EN, and a runt in a narrow band of them. Requiring ENLB in the master means that ENL has already fallen, so MN is firmly on when the first MP half period starts. A falling EN resets the master through XM_PE and the slave through XS_NQ at once, and this path is sized so that ENC falls within a period at slow_hot.

A master that is set exactly at a falling edge of IN can still leave the slave undecided at the next rising edge. With EN's rise moved in steps of 0.02 ps across that point on the schematic at slow_hot, the re-enable ratio reached 1.10001 at one step, just over the limit, (EN rising 1071.84 ps after its fall, a step of a 200th of a period) and stayed under 1.10 at every other, so the window is narrower than 0.04 ps of the 417 ps period.

A wake costs between one and two periods more than before the synchroniser, depending on EN's phase against IN. At the wake bench's phase the master must decide within the half period in which IN is high after EN rises, and the slave and the buffer within the following low half period, for the cell to reach 90% of its swing in two periods (0.833 ns). The schematic does so at every corner, and so does the extracted cell, but with little room at slow_hot: there ENC rises 3.14 periods after the start of the bench, 45 ps before the rising edge of IN that starts the chain. An earlier layout that ran the synchroniser's nets through the channel, with 5 to 8 fF on each, slipped the start by two periods at slow_hot (t90 1.667 ns); the synchroniser is therefore drawn as a block of its own with local wiring of 1 to 2.6 fF a net. With IN stopped the chain never restarts, so a cell that is enabled without a carrier stays parked with MN on.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Bench
     - Stimulus
     - Figures
   * - burst
     - IN at the carrier. EN falls at 20 + ``en_shift`` periods, stays low for t_off and rises again. With ``burst = 0`` the eight values of t_off (0.2, 0.5, 1, 2, 3, 5, 10 and 30 ns) follow one another in one run, each EN fall 8 periods after the cell is back on and at the same phase. With ``burst = k`` case k runs, at phase (k - 1) div 8 quarter periods and with the ((k - 1) mod 8)-th t_off, and ``burst2`` and ``burst3`` add cases to the same run.
     - ``reenable_ratio``, the largest power-device voltage from each EN fall to 6 periods after EN rises again, over the largest in the 4 periods before the first fall. Each case's ratio is echoed.
   * - recover
     - IN at the carrier, EN falls at 20 periods, IN stops two periods later. The step is held at a hundredth of a period until two periods after IN stops and may then grow to 10 ns. The run lasts 30 us.
     - ``recover_us``, the time from EN falling until MP holds 40 to 60% of the supply and stays there to the end of the run; ``share_p_1us``, MP's share 1 us after EN falls. No figure is printed for a cell that has not recovered at the end of the run.

Settling after a re-enable is 5 load time constants within the 8 periods between cases, so a case in the sweep reads as it does alone; ``tests/test_burst.py`` compares the fourth case at one phase, run both ways on the schematic at tt.

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Row
     - Limit
     - Points
   * - reenable_overshoot
     - at most 1.10
     - the whole sweep at tt: four phases, eight values of t_off
   * - reenable_overshoot_corners
     - at most 1.10
     - the three cases worst at tt, in one run at each of the four other corners
   * - split_recovery
     - at most 15 us
     - every corner

The limit of 1.10 is that of the locked rows step_overshoot and disable_overshoot, and it agrees with the 10% peak-voltage variation that "A High-Voltage-Enabled Class-D Polar PA ..." (Section III-B) reports while the amplitude code steps between all units off and all on.

Limit on the split's recovery
-----------------------------

While the tank rings down, MN holds OUT at VSS and empties the load's series capacitor. After MN is released only the keeper and the leakage of the power pair charge that capacitor and OUT's own drain capacitance back to half supply, so the split of the specification, which is judged at the operating point, is reached some microseconds after a disable. During that time MP holds more than its share, up to the whole supply, as the off device of the pair does in every half period of normal operation.

The limit follows from the shortest time for which a low-duty-cycle radio parks the amplifier between two of its own transmissions. In Bluetooth Low Energy two packets on the same channel are separated by the inter frame space T_IFS of 150 us (Bluetooth Core Specification, Volume 6, Part B, Section 4.1), and the transmitter turns to receive in that interval. The split must be back within a tenth of it, 15 us, so that the power devices hold the split for at least 90% of the shortest off interval and every wake that the protocol allows finds the cell in the state that the wake bench starts from. The limit is judged at the five corners. The keeper's current falls steeply with temperature, so at -40 °C with the slow or fs models at the low supply the split fails to return within T_IFS (design review, T3).

The recovery is predicted by the sizing, which integrates C dV / I from OUT at VSS to 40% of the supply with the keeper's and the power pair's currents from the device tables. On the schematic at tt the prediction without the wiring allowance is 8% above the recover bench, which ``tests/test_predictions.py`` holds within 20%.

Results
-------

The rows on the extracted cell, from ``signoff run signoff/classd_sg13g2.toml`` on commit 38ef032:

.. list-table::
   :header-rows: 1
   :widths: 30 15 25 30

   * - Row
     - Limit
     - Worst
     - Range
   * - reenable_overshoot
     - 1.10
     - 1.036 (tt, a quarter period, time off 5 ns)
     - 1.035 to 1.036 over the four phases
   * - reenable_overshoot_corners
     - 1.10
     - 1.075 (slow_hot, time off 10 ns)
     - 1.033 (fast_cold) to 1.075
   * - split_recovery
     - 15 us
     - 6.16 us (fs)
     - 0.83 us (fast_cold) to 6.16 us

MP holds 0.59 (fast_cold) to 0.75 (slow_hot) of the supply 1 us after EN falls. The whole burst sweep, run once on the extracted cell at the four other corners outside the sign-off run (``signoff sim`` on the same commit), gave at most 1.075 (slow_hot, a quarter period, time off 10 ns), the same case as the worst of the three chosen at tt. On the schematic the whole sweep at every corner gives at most 1.085, at slow_hot.
