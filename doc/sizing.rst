Sizing
======

``sicdsize size --kit K`` sizes ``classd_unit`` from the equations below and writes ``designs/K/classd_unit.toml``. The record names every device with its total width ``w`` and length ``l`` in microns and its number of fingers ``ng``, and holds the targets it was sized for, the RMS currents for the layout and the figures the equations predict at every evaluation point. The netlist writer and the layout generator read the record through ``sicdsize/topology.py``, which holds the cell's devices and nets in one place.

Evaluation points
-----------------

The tool simulates exactly where ``signoff`` judges the cell. The points are built from the kit's limits file: every corner for every row, each row's ``at`` conditions applied to every corner, and the mismatch samples at the typical corner. On SG13G2 this gives 35 points at 31 distinct conditions, among them ff at 1.65 V and 27 °C, where leak_off is binding.

Device tables
-------------

``sicdsize characterise --kit K`` runs one deck per condition, each in its own folder with its own ``.spiceinit`` and one thread, with the model library and sections that ``signoff`` loads. The tables are cached in ``build/K/characterise/tables.json`` and rebuilt when the kit, the limits or the code of the tool changes.

.. list-table::
   :header-rows: 1

   * - Table
     - Taken from
   * - on-resistance per width, both flavours
     - operating point, drain at 50 mV, gate at the point's supply
   * - switched gate charge per width
     - between two operating points of a switching stage, gate and drain at opposite rails, so that the Miller charge is counted
   * - drain charge per width
     - between two operating points with the device off and the drain at either rail
   * - drain leakage per width against drain voltage
     - a sweep from 0 to the supply with the gate at its off rail, at L 0.13, 0.18, 0.25 and 0.5 um and finger widths from 0.15 to 5 um
   * - short-circuit share, delay factor and stack factor
     - a chain stage on its own supply between stages of the chain's taper, with two copies that pull through a stack of two devices
   * - crowbar charge of the output pair against guard time
     - a slice of the pair (MN 10 um, MP 35 um) driven by gate ramps of the target edge, for guards from -40 to 80 ps
   * - gate current per area
     - operating point of an on device at the point's supply
   * - keeper diode current against voltage
     - a sweep of one diode-connected PMOS with its body on its source, for five geometries
   * - saturation current of the weak pull-up
     - operating point at half supply, minimum width, L from 0.5 to 6 um

A charge is the integral of a terminal's current along a path between its two operating points. PSP's charges are functions of the terminal voltages, so the path does not change the result, and it is chosen to move a drain only while its device is off and a gate only while the drain sits on the source, so that no channel current is integrated. The run fails when the current after the second point still carries more than 1% of the charge.

The drain charge is taken with the gate held off. In a chain the input of a stage has switched before its output moves, so the charge of the gate-drain overlap is drawn from the driving stage's supply and is already in the gate charge of the stage it drives. The drain charge with the gate moving the other way is kept in the table as ``qdm``. On the pa condition at tt the final stages draw 3.79 mW from a supply of their own and the chain 2.10 mW, against 3.87 mW and 2.14 mW from the charges with the gate held off, and the drain charge with the gate moving is 2.2 times larger.

The short-circuit share is the stage's supply charge over the switched charge that the tables give for its node, less one, so it also takes what the charge tables miss for a chain stage. It is 0.15 at tt, 0.18 at fast_cold and near zero at slow_hot. The delay factor is the stage's delay over its linear-region resistance times its node's charge over the supply (3.7 for a falling and 2.2 for a rising output at tt), and the stack factor is the delay of the copy with a stack of two devices over the stage's own (1.3 on the n side and 1.6 on the p side).
Equations
---------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - on-resistance
     - R_on = r_on / W, with the mean of MP and MN for the output stage
   * - output power
     - V1 = (2 VDD / pi) sinc(fc t_r) R / (R + R_on), P_out = V1^2 / (2 R)
   * - driver power
     - P_drv = (1 + k_sc) fc VDD sum(Q), over every node that the chain switches: gate charge, the driver's drain charge and the wiring allowance, with k_sc the short-circuit share
   * - drain loss
     - P_D = (C_D + C_wire,OUT) VDD^2 fc
   * - guard times
     - each final stage's delay is t = k_d R C, with k_d the delay factor, R its linear-region resistance (a stack takes the stack factor times the mean of its two) and C its node's charge over the supply; the guard of OUT's rising edge is GP's fall less GN's fall, that of its falling edge GN's rise less GP's rise
   * - crowbar of the output pair
     - P_cb = fc VDD W_N (Q_cb(t_g,rise) + Q_cb(t_g,fall)) / 2, from the crowbar table
   * - drain efficiency
     - P_out / (P_out (1 + R_on / R) + P_D + P_cb + P_drv); the short-circuit power is part of P_drv and counted once
   * - off state
     - OUT solves I_MP(VDD - V) + I_BP(VDD - V) = I_MN(V) + I_BN(V), with the keeper halves from the diode table and each power device's leakage at its length and finger width; the supply current adds the parked driver's devices at their own lengths and finger widths, a device off alone at the full supply, one in a stack at half, and the gate current of every device that is on
   * - recovery after a disable
     - t = sum of C dV / (I_MP(VDD - V) + I_BP(VDD - V) - I_MN(V) - I_BN(V)) from V = 0 to the lower split limit, with C the load's series capacitor, the drain charge of MP and MN over the supply and the wiring allowance on OUT

The predictions of a record are one function of the record and the tables (``sicdsize/predict.py``), which the sizing, the agreement report and the tests call alike. A prediction for the schematic netlist leaves the wiring allowance out.

Procedure
---------

1. The output pair gets equal on-resistance at the slowest point of the pa rows, the value that leaves pout_ratio at the kit's target once the output edges have taken their share.
2. The final stages are a fixed fanout below the output pair's gates with their wiring allowance. XFP's series pull-down and XFN's series pull-up are set against the single device of the other edge, which sets the guard time.
3. The enable synchroniser is drawn small, because apart from its IN gates it switches only when EN moves. Its devices are at the kit's latch size (0.3 um). The master's set devices and the slave's reset pull-down are twice that. The slave's rising path, from EN's decision to ENC, must settle within the low half period of IN at the slow corner with the wiring of the drawn block. On the extracted cell at slow_hot it does not. For this path the slave's pull-up on SL and its inverter's pull-down are four times the latch size, and ENC is buffered by an inverter whose pmos is half again as wide as the input gate's. The buffer's nmos is as wide as the input gate's and holds ENC against the coupling from the input gate's series node while the chain runs. The IN gates off the set paths are at the minimum width (0.15 um) to leave room under the limit on IN capacitance, and the slave's IN gate takes what the chain leaves of that limit, up to twice the latch size. A falling EN resets the master through XM_PE and the slave through XS_NQ whatever IN does, and XM_PE is as wide as the input gate's devices, so that ENC falls within a period.
4. The chain has an odd number of inverters, so that it parks low. Counting back from the final stages, each stage drives ``taper`` times its input capacitance with its wiring allowance, until the input gate fits in what the synchroniser leaves of the kit's limit on IN capacitance.
5. Every device on a static gate that holds the full supply alone when EN is low is drawn at the shortest length that keeps its leakage within 10 nA at the leak_off points, and widened in proportion.
6. The late disable is sized by the edges that follow EN's rise, which must take MN back within a fraction of a period: XE1_N, XE2_P and XE3_N each drive their load with the chain's taper. The edges that follow EN's fall are slower by design, so XE2_N and XE3_P drive with the late taper (16), which still releases MN within a few nanoseconds and keeps their gate current small while the cell is parked. The weak pull-up gets the length that charges node D to half supply in the kit's number of load time constants.
7. The keeper is the geometry and count, from the diode table, with the least supply current at the leak_off points that holds the split within the kit's band at every corner.
8. MP is drawn at the shortest length. Where no keeper fits, the whole procedure is repeated with MP at each longer length of the leakage table in turn, widened in proportion to keep its on-resistance, and the final P stage then drives MP's larger gate area. When no length serves, the sizing stops with the nearest keeper at the shortest length and the reason at the last length tried. The on-resistance of a device longer than the shortest length is the table's, scaled by its length, and its gate charge grows with its gate area.

``--set NAME=VALUE`` holds a target, the keeper's diode width, length and count or MP's length at a value inside the bounds that the refinement searches (``search`` in ``sicdsize/kits.py``). The characterisation stays that of the kit's own targets, so a held taper changes the chain but not the fitted delay and short-circuit factors. A keeper held whole is written even where it misses the band or the leakage margin, and the miss is printed.

Kit targets (SG13G2)
--------------------

.. list-table::
   :header-rows: 1

   * - Target
     - Value
   * - pout_ratio at the slowest point, schematic
     - 0.78
   * - output edge time
     - 50 ps
   * - fanout of the final stages
     - 4.9
   * - XFP's series pull-down against its pull-up
     - 0.5
   * - XFN's series pull-up against its pull-down
     - 1.9
   * - taper of the chain
     - 4
   * - limit on IN capacitance
     - 5 fF
   * - width of the synchroniser's devices
     - 0.3 um
   * - taper of the late disable's slow edges
     - 16
   * - split band about one half, at the corners
     - 0.08
   * - off-state supply current, share of the 200 nA limit
     - 0.9
   * - wiring allowance on each driver net
     - 4 fF and 10% of its gate load
   * - wiring allowance on OUT
     - 80 fF

The pout_ratio target, the fanout of the final stages, the two series factors and the taper were chosen once, during design, by an 80-trial TPE search over these five targets alone. Each trial sized the cell with the first equation set, added a lumped wiring capacitance to the schematic (OUT 80 fF, GP 45 fF, GN 25 fF, C 20 fF, 3 fF on each chain node, 15 fF on FN and FP), and ran the pa bench at the five corners; the search kept pout_ratio at 0.76 at slow_hot and raised the worst drain efficiency from 0.345 to 0.365 against the targets it started from. The tool does not repeat that search, and its own refinement loop is not built yet.
