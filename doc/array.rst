Thermometer array (later release)
=================================

The array joins 31 unit cells on one output node. Each unit's EN is one bit of a 5-bit thermometer code, and the 31 outputs together drive the 2.5 ohm load of the paper, which is 77.5 ohm per unit. The array, its decoder, the switched-capacitor tuning bank and the code-to-amplitude calibration table belong to a later release and are not built.

Rules for the array
-------------------

A unit parks through MN only when no unit on the same output stays enabled. The unit cell holds MN on for some nanoseconds after its EN falls, longer than the late disable's delay, so that the load current rings down into the load and does not charge the drain to the junction clamp. In an array the enabled units carry the load current, and a parked MN shorts their MP to VSS for as long. On the pair bench at tt, with two extracted units on one output, the enabled unit's peak supply current rises to 4.57 times its steady peak, and the pair draws 24 pC more in the 5 ns after its neighbour's EN falls than in the 5 ns before. The array must therefore give each unit a park permit that is true only when the whole code falls to zero, and the unit must release MN at once when EN falls without it. The unit cell of this release has no such input.

The IN nets of all units are one phase signal. The sizing holds the gate capacitance of the devices on IN under the kit's limit (5 fF on SG13G2). The wiring of the IN net adds to it, so the IN pin of the laid-out cell presents more, and the phase driver of the array sees 31 times that. The pa bench prints the power that the IN source delivers beside the drain efficiency.
