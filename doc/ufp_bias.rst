ufp_bias
========

ufp_bias feeds one output slice with the off level of node B (VCC2) and with the tail references of its two current switches (IBIAS and IAUX). It is a pad-ring cell of 173 by 180 um, 173 I/O sites wide, that carries the kit's ring rails and abuts the slice on its right.

Design
------

A bandgap core sets every output. An amplifier holds two diode nodes at the same voltage, one on sixteen npn13G2 of one emitter and the other on thirty-two of ten emitters behind an rppd, so that the branch current is PTAT and the core's output BG lies near 1.13 V. The resistor ratio sets BG's temperature coefficient so that IBIAS follows the level calculation's tail reference at the three corners. The core's HBTs are separate instances because the kit's mismatch model varies the area of each instance alone.

IBIAS is BG over two resistors in parallel. An amplifier and an nmos follower hold node RREF at BG, and RREF carries an on-chip rppd of the back termination's type and an off-chip resistor at port RREF. The two halves are equal at the typical corner, so the sum follows the slice's load of on-chip termination and 50 ohm off chip at every resistor corner. The follower's current is mirrored to the IBIAS port at a ratio of 4.31. It was 4.29 until the slice was resized to fit its frame, which moved the level calculation's IBIAS target (doc/levels.rst, Resistor currents), and the mirror was widened by 0.56 % to follow it.

IAUX is the V_BE of the core's first diode over an rppd, held by a second amplifier and follower and mirrored out at 2.67. Its temperature coefficient follows the step that the level calculation asks of I_C3.

VCC2 is regulated by an sg13_hv pmos pass device of 600 um, driven by an nmos-input amplifier that compares VCC2 with iovdd less a drop of about 0.558 V. The drop is the sum of a V_BE current and a PTAT current across an rppd, weighted so that it holds at the three corners. The slice returns the collector of Q3's partner to VCC2 through a replica of R_h, so the current of the R_h pair on VCC2 is constant and only steers between the two R_h. Q2N's base current, which also hangs on VCC2, steps with the data. The cell decouples VCC2 with 10.7 pF of thick-oxide nmos.

The three amplifiers of the references are two-stage, each compensated by cap_cmim with a 2 kohm rppd in series. The core's amplifier takes its tail from a diode chain, and the other three take theirs from a copy of the core's PTAT current. A start-up device pulls the core's pass gate down until BG rises.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Layer and place
   * - VCC2
     - output
     - B_off of the level calculation, about iovdd - 0.558 V, sourcing I_C3
     - Metal2, right edge, y 101.0 um
   * - IBIAS
     - output
     - current into the slice's main tail reference, 1.02 to 1.09 mA
     - Metal2, right edge, y 98.0 um
   * - IAUX
     - output
     - current into the slice's auxiliary tail reference, 0.56 to 0.91 mA
     - Metal2, right edge, y 99.5 um
   * - RREF
     - analog
     - 9.1 kohm to ground off chip, at about 1.13 V; a dantenna and dpantenna pair protects it
     - Metal2, bottom edge
   * - iovdd, iovss, vdd, vss
     - supply
     - the ring rails, continuous on Metal3, Metal4 and TopMetal2
     - Metal3 label

Metal5 and TopMetal1 of the iovdd and iovss rails are cut over the four compensation capacitors. vdd and vss run whole on every layer.

Figures
-------

The figures below come from the sign-off stage of the ``.ci/run`` of commit db3c06a, where the bias bench runs on Magic's extraction of the drawn cell. The run of commit f7d3ece, whose layout is the same to the shape, printed the same figures. The bench loads IBIAS and IAUX with the slice's own reference branches and VCC2 with one R_h pair and its switch, taken from the slice's schematic, and holds RREF at 9.1 kohm with 2 pF of pad. In the slice VCC2 also drives Q2N's bases, whose current steps with the data, so its error over the pattern is larger there. The bench starts from the operating point and switches the pair with PRBS7 at 10 Gb/s, led in by one opposite bit so that the run of seven equal bits starts on an edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Row
   * - VCC2 (V)
     - 2.7420
     - 2.4404
     - 3.0406
     -
   * - VCC2 error at DC (mV)
     - 0.37
     - 0.17
     - 2.81
     -
   * - vcc2_error_mv over the pattern, one R_h pair as load
     - 16.1
     - 14.0
     - 13.7
     - at most 30
   * - VCC2 droop over the run of seven (mV)
     - 0.007
     - 0.013
     - 0.003
     -
   * - IBIAS (mA)
     - 1.0638
     - 1.0400
     - 1.1048
     -
   * - ibias_error_pct
     - 0.23
     - 1.94
     - 1.72
     - at most 3
   * - IAUX error (%)
     - -1.13
     - +0.99
     - +1.20
     -

Over the 30 mismatch samples at the typical corner the signed IBIAS error has a mean of +0.04 % and a standard deviation of 0.90 %, so mean - 3 sigma is -2.66 % and mean + 3 sigma +2.75 % against the project's row of -3 % to +3 %. The magnitude's mean + 3 sigma is 2.26 % against the locked row of 3 %. The margin is small, and most of the spread comes from BG through the core's HBTs and amplifier offset and from the IBIAS mirror.

The cell's own supply current, with its outputs held at the slice's levels, is 1.51 mA at typ, 1.45 mA at slow and 1.63 mA at fast (4.4 to 5.9 mW), from the DC deck of ``_bias_own_ma`` in ``tests/test_slice.py`` run at each corner. The kit has no bias cell to compare with. At 173 um the cell is as wide as 2.2 of the kit's I/O cells.

The loop gains and the cold starts come from ``make bias-study`` (``benches/bias_study.toml``) on the same schematic.

.. list-table::
   :header-rows: 1

   * - Loop
     - Phase margin (degrees), typ, slow, fast
   * - core
     - 70.8, 71.7, 70.3
   * - IBIAS, 2 pF at RREF
     - 76.0, 77.5, 73.8
   * - IBIAS, 20 pF at RREF
     - 65.5, 67.4, 62.6
   * - IAUX
     - 80.2, 81.7, 78.3
   * - VCC2
     - 72.0, 72.8, 70.3

The slice fed by ufp_bias
------------------------

The prbs bench runs the slice's schematic with ufp_bias's schematic in place of ideal sources. In the same run its schematic items pass at every corner and code. The greatest V_CE is 1.5481 V at fast and code 0 (Q2, with the step study's 1.5 mV), the shares are 47.1 % to 52.4 %, the swing is 1.302 to 1.321 V, the least on-state V_CE is 0.461 V at slow and code 7, and the greatest thermal rise is 19.0 K. With ideal sources the least on-state V_CE was 0.475 V at slow. The supply current is 70.6 mA at typ, 66.0 mA at slow and 78.1 mA at fast, and it holds ufp_bias's own current, I_C3 through the pass device, IBIAS and IAUX. ``tests/test_slice.py`` compares it at typ with the level calculation's tail, bleed, follower and reference currents plus I_C3 and the cell's own current, within 3 %.

Checks of the bench's own figures
---------------------------------

Two figures of the bench are held against hand calculations in ``tests/test_bias.py`` at the typical corner on the schematic. IBIAS is compared with the voltage at RREF times the sum of the conductances of the off-chip resistor and of the on-chip rppd (its sheet resistance from the kit's corner file times its squares), times the mirror's width ratio, and agrees within 3 %. VCC2's droop is taken with the replica R_h returned to iovdd, so that VCC2 carries I_C3 only while B's side of the pair conducts. Over the run of seven bits the droop must lie between 0.6 and 1.1 times I_C3 times 700 ps over the decoupling's gate capacitance from the model card's oxide thickness. The run gave 220 mV against 255 mV.

The bench holds the time step at 1 ps over the longest run and at 10 ps over the rest of the pattern, because a 1 ps step over the whole pattern took over 18 minutes at the slow corner on the extracted netlist. At the fast corner on the schematic a run at 1 ps over the whole pattern gave the same vcc2_error_mv (14.04 mV) and droop.

The load's HBTs keep their self-heating. Every HBT's thermal node, the bias cell's and the load's, carries a nodeset at zero rise, which lets ngspice find the operating point at the slow corner (doc/levels.rst, Operating point over temperature and supply). The figures above were made with the load's self-heating off, on the schematic of the slice before its follower loads and rsil units were widened. In the ``.ci/run`` of commit 44f2659 on a clean clone, with the load's self-heating on and the widened slice, the sign-off's figures were 16.25 mV for vcc2_error (the greatest of the three corners), 1.97 % for ibias_error (slow), 2.26 % for ibias_mismatch and 2.76 % for ibias_signed_spread, and every bias row passed. After the slice was resized to fit its frame and the IBIAS mirror widened to follow the moved target, the ``.ci/run`` of commit 9e85c96 on a clean clone gave IBIAS 0.11 % over its target at typ, 1.45 % at slow and 2.70 % at fast (ibias_error), 2.28 % for ibias_mismatch, -2.78 % for ibias_signed_spread and 16.84 mV for vcc2_error, and every bias row passed. The fast corner's 2.70 % leaves 0.3 points of the row (``case:ibias_tc``).

Limits of use
-------------

ufp_bias holds the slice under the V_CE limit during start-up only when iovdd ramps over 10 us or longer. After a 1 us ramp the core's start-up overshoot pulls the drop reference of VCC2 down, and the slice's Q2N reaches 1.998 V at typ and 2.280 V at fast, 1.59 to 1.61 V after 3 us and 1.37 to 1.53 V after 10 us (``case:supply_ramp``). In every cold start IAUX leads IBIAS, at up to 1.76 times its target share (``case:bias_sequence``). These figures are from ``make bias-study`` on the tree committed as 9e85c96. The cold start with the slice stalls ngspice at the slow corner, so the study runs the typical and fast corners only.

The off-chip resistor's tolerance is outside the benches and reaches IBIAS at half weight. The pad capacitance at RREF may be up to 20 pF.
