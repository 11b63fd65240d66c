ufp_doubler
===========

ufp_doubler is the BV-doubler output slice of the central set, drawn at the kit's I/O cell size of 80 by 180 um under the kit's ring rails. Its circuit and levels are those of doc/levels.rst, and it is fed by ufp_bias abutting on its left. ufp_cascode is the same slice with the upper bases on the fixed bias VB, drawn by the same generator (``ufpadskew/cells/doubler.py``, with ``ufpadskew/cells/cascode.py`` choosing the variant).

.. image:: ufp_doubler.png
   :alt: layout of ufp_doubler

Floor plan
----------

The slice is split by ufp_capbank3, which sits in the rail gap that it was drawn for, with its top on the gap's upper edge at y 126 um. The output path lies under it and the input followers, the auxiliary switch and the references above it.

Under the bank, the output stack is ten rows of five npn13G2 of five emitters, 70.5 um wide. A row of the ``down`` kind has its collector below its emitter, so that one row's emitter side lands on the next row's collector or emitter side and the tail current runs straight up the stack in Metal1 and Metal2 bands as wide as the devices. From the bottom edge the stack holds:

.. list-table::
   :header-rows: 1

   * - Rows or zone
     - Devices
     - Joined by the rows' own bands
   * - pad strip, y 0 to 7 um
     - OUT on Metal3, the ESD pair under a Metal2 plate
     - OUT to R1's collectors
   * - R1, R2, R3
     - Q2, Q1, QT1, each half of its device
     - M, E1
   * - RE1 zone
     - the 50 rsil units of the tail, in two halves with their iovss heads in the middle
     - ET1 of R3 and R4
   * - R4, R5, R6
     - QT1, Q1N, Q2N
     - E1, M_N
   * - RD zone
     - the dummy load, its iovdd head in the iovdd rail
     - ON of R6
   * - R7 to R10
     - Q2N, Q1N, Q1, Q2
     - M_N, E1, M
   * - RT zone
     - the back termination, its iovdd head in the iovdd rail; the bleeds and E1's load beside it
     - OUT of R10

Where a net meets in more than one place, it is joined through TopMetal1. E1 is taken from its three row joins to a trunk along the left edge, OUT from R10 and RT down a trunk along the right edge to the pad strip, and ON from R7 over RD to R6. Each join reaches TopMetal1 through islands cut into the Metal3 and Metal4 rails, so that Metal3, Metal4 and TopMetal2 of the ring stay continuous. Metal5 and TopMetal1 of the rails are left out over the lower part, where the slice's own wires take them. The remaining layers of each rail are stitched together with a cut every 4 um. M and M_N, which carry only the bleed current between their two row joins, are joined by routed wires.

Above the bank are three rows of npn13G2 (the input followers and their collector diodes, then QT3, D3, Q3 and Q3N), a band of R_h and its partner, the helpers MH1 and MH3, the tail references and their rsil, and a column of resistors at each edge (three follower loads at the left; the fourth, the auxiliary tail's keep resistor and the helpers' loads at the right). Nets cross the bank's ground bus in notches cut into the top of the iovdd rail under the bank, and tongues of the same rail reach up into the gap as iovdd landings for the upper part.

The router (``ufpadskew/router.py``) joins every net that the drawn bands leave apart. For the slice it keeps the wide-line spacings M1.e and Mn.e, because its wires are wider than those rules take a line to be.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
   * - OUT
     - output
     - Metal3 strip along the bottom edge, x 4.75 to 79.2 um, y 0.2 to 6.4 um
   * - A, A_N
     - input
     - Metal2, top edge, x 30 and 34 um
   * - B2, B1, B0
     - input
     - Metal2, top edge, x 42, 46 and 50 um
   * - IBIAS, IAUX, VCC2
     - input
     - Metal2, left edge, y 98.0, 99.5 and 101.0 um, where ufp_bias has its outputs
   * - iovdd, iovss, vdd, vss
     - supply
     - the ring rails, labelled on Metal3

ufp_cascode has VB in place of VCC2 at y 101.0 um and no IAUX.

ufp_doubler_ring2 holds two slices side by side, the second mirrored, under one set of rails. It is a cell of the sign-off's configuration so that the kit's DRC and LVS check the seam, and it has no LEF. The seam bench (``benches/seam.py``) finds the operating point of both slices of its extracted netlist in each static state, fed by ideal sources at the level targets, and the row slice_seam_match holds OUT of the two within 1 % of the lesser swing.

Output path currents
--------------------

The output path is drawn from the current densities of the process specification's section 2.15, at the figures it states for 105 C, since it gives no derating (``case:em_derating``). Each device's collector and emitter carry one tenth of a tail of about 52 mA, and leave it across the whole device in bands of 9.25 um, 9.25 mA on Metal1 and 18.5 mA on Metal2. An E1 join takes half of the tail, about 26 mA, through five islands of 36 cuts on each via layer and nine TopVia1, which carry 72 mA at 0.4 mA a cut and 63 mA at 1.4 mA a TopVia1. An ON join takes the same current through seven islands of 16 cuts and four TopVia1, 45 and 39 mA. The trunks are 3.28 um of TopMetal1, 49 mA at 15 mA/um. These figures are worked from the drawn geometry, not measured.

The upper part is joined by the router's 0.38 um wires, which the process specification allows 0.38 mA on Metal1 and 0.76 mA on Metal2. Several nets there carry more (``case:wire_currents``).

ESD pair
--------

The dantenna pair lies at the bottom edge, with its substrate ties joined and taken to the iovss rail up the right channel in Metal2. The dpantenna pair lies over it, with its well ties joined and taken to the iovdd rail by a Metal5 strap up the left channel. Both diodes' OUT terminals land on the Metal2 plate of the pad strip.

Extraction
----------

The build writes a klayout-pex netlist of each slice (``ufpadskew/kpex.py``, ``kpex --2.5D --blackbox true``), in the schematic's port order. Its devices in parallel are written as one line with their m summed, which is exact for a 2.5D extraction that gives wires no resistance and makes a run of the prbs bench about a third shorter. klayout-pex numbers the inner nets differently from one run to the next and orders its capacitors by those numbers, so the same layout gave two texts, and the step study's digest refused the second. The netlist is therefore written with the inner nets renamed in the order of the device lines, and the capacitors in the order of their nets. The sign-off takes it as the slice's netlist (``extracted``), and the prbs and cascode benches run on it. The benches add 1 Tohm from every node to ground, because rail pieces that join their supply only through the ring's other cells float in the extracted cell.

The prbs_magic bench runs the same pattern at the typical corner and the shipped code on Magic's netlist of the slice, and its vce_max_diff_pct holds the two extractions to the extraction_agreement row.

Acceptance figures
------------------

The prbs bench runs the slice's klayout-pex netlist fed by ufp_bias's schematic, with 127 bits of PRBS7 at 10 Gb/s at codes 0, 4 (the shipped code) and 7 at each locked corner, as doc/levels.rst describes for the schematic. vce_max_v includes the step study's 0.5 mV (below). The figures are from ``signoff run signoff/pad.toml`` in the ``.ci/run`` of commit 9e85c96 on a clean clone, each the worst over the three codes. The run of commit 020e0a0, whose netlist differs only in the names of its inner nets, printed the same vce_max_v, seam and extraction figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - typ
     - slow
     - fast
   * - vce_max_v (V)
     - at most 1.6
     - 1.4879
     - 1.4099
     - 1.5191
   * - share_q1_pct
     - 40 to 60
     - 46.97 to 48.02
     - 46.88 to 48.11
     - 47.40 to 48.27
   * - share_q2_pct
     - 40 to 60
     - 51.47 to 52.51
     - 51.45 to 52.67
     - 51.12 to 51.99
   * - swing_v (V)
     - at least 1.2
     - 1.2942
     - 1.3117
     - 1.3327
   * - vce_on_min_v (V)
     - at least 0.4
     - 0.5893
     - 0.4619
     - 0.6504
   * - thermal_rise_k (K)
     - at most 25
     - 15.08
     - 13.40
     - 17.92
   * - supply_ma (mA)
     - none
     - 70.57
     - 65.84
     - 78.74

The greatest V_CE is Q2's at every corner and code, 1.5186 V raw at the fast corner at code 0, 81 mV under the limit with the step study's difference. vce_max_bvceo_min, a stretch row at 1.4 V, is missed at every corner, by 10 mV at slow. The least on-state V_CE is Q2's too.

ufp_cascode, from the same run at code 4, shows its upper HBT taking most of the swing, as it exists to show: top_share_pct is 85.08 at typ, 77.94 at slow and 89.05 at fast against the row's 60, with V_CE up to 1.97 V, which no row limits.

Figures beside the benches
--------------------------

The step study (``make vce-step``) ran on the klayout-pex netlist of the same layout. The greatest V_CE of the nine coarse runs at 1 ps was 1.5186 V at the fast corner at code 0, and the same run at 0.25 ps gave 1.5191 V, so 0.5 mV is added to every vce_max_v. On the schematic the same study had found 1.0 mV.

prbs_magic runs code 4 at the typical corner on both extractions. Magic's netlist gave a greatest V_CE of 1.4589 V and klayout-pex's 1.4617 V, 0.19 % apart against the 15 % of extraction_agreement. The shares agree within 0.1 percentage point, the swing within 0.06 % and the supply current within 0.02 %.

The supply current of each run is compared with the level calculation's currents (the main tail, I_C3, IBIAS, IAUX, the follower and helper loads and ufp_bias's own current, ``supply_level_ma``). The run is 0.02 to 0.05 % over it at typ, 1.5 % at slow and 2.0 % at fast, where the level calculation leaves out the base currents and the extracted slice holds its wiring. Leaving out the main tail, I_C3, the references or ufp_bias's own current, or a factor of 2, lies well past that (tests/test_slice.py). An exchange of the two input states cannot be seen in the supply current, because the slice is differential and its two states draw the same current within 4 uA.

``make nodeb`` (``ufpadskew/sim/nodeb.py``) finds node B in the klayout-pex netlist as the base of Q2 and measures the capacitance there by an AC run with every npn13G2 taken out and the bank's gates at the code. It compares that with the fringe bench's figure for the bank at the same code plus a hand estimate of the slice's own wiring to the substrate and R_h's own capacitance. In the ``.ci/run`` of commit 9e85c96, at the typical corner:

.. list-table::
   :header-rows: 1

   * - Code
     - C_B extracted (fF)
     - Bank (fF)
     - Bank, wiring and R_h (fF)
     - Ratio
   * - 0
     - 294.5
     - 207.9
     - 242.8
     - 1.213
   * - 4
     - 450.2
     - 366.0
     - 400.9
     - 1.123
   * - 7
     - 564.1
     - 482.5
     - 517.5
     - 1.090

The command fails outside 0.8 to 1.25, which catches a factor of 2 of C_B and an exchange of codes 0 and 7 (0.57 and 2.32). The hand estimate counts only the wiring's capacitance to the substrate, 32.4 fF. About 53 fF more is coupling to neighbouring nets that the estimate leaves out, such as Q2's emitter band over the base line, so code 0, whose off units feel the iovdd rail's coupling most, sits nearest the bound.

.. image:: ufp_doubler_eye.png
   :alt: PRBS7 eye at OUT at the typical corner, code 4

The eye is made by ``python -m ufpadskew.views.pictures eye`` from the raw file of the prbs bench's typical run at code 4 in the same sign-off, and the layout picture by ``python -m ufpadskew.views.pictures layout ufp_doubler`` from the built GDS of the same commit.

Faults
------

Two fault patches leave out the bleeds at M and M_N. ``bleed_drawn_removed`` leaves them out of the drawn slice only, and LVS must fail, as it did in the ``.ci/run`` of commit 9e85c96. ``bleed_removed`` leaves them out of the drawn slice and of its schematic, so the sign-off's copy draws and extracts the slice again, makes the step study again on its klayout-pex netlist, and the vce_max row must fail. That takes about 25 minutes on six cores, so it carries ``release = true`` and runs with ``signoff run --release`` only. In the release run on the tree of commit 2a30cf5 it was caught: vce_max reached 1.7338 V at the fast corner, with four of the nine runs over 1.6 V.
