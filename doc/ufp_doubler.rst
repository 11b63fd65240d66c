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

Above the bank are three rows of npn13G2 (the input followers and their collector diodes, then QT3, D3, Q3 and Q3N), a band of R_h and its partner, the helpers MH1 and MH3, the tail references and their rsil, and a column of resistors at each edge (the follower loads at the left, the auxiliary tail's keep resistor and the helpers' loads at the right). Nets cross the bank's ground bus in notches cut into the top of the iovdd rail under the bank, and tongues of the same rail reach up into the gap and feed the followers' collectors.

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

ufp_doubler_ring2 holds two slices side by side, the second mirrored, under one set of rails. It is a cell of the sign-off's configuration so that the kit's DRC and LVS check the seam, and it has no LEF.

Output path currents
--------------------

The output path is drawn from the current densities of the process specification's section 2.15, at the figures it states for 105 C, since it gives no derating (``case:em_derating``). Each device's collector and emitter carry one tenth of a tail of about 52 mA, and leave it across the whole device in bands of 9.25 um, 9.25 mA on Metal1 and 18.5 mA on Metal2. An E1 join takes half of the tail, about 26 mA, through five islands of 36 cuts on each via layer and nine TopVia1, which carry 72 mA at 0.4 mA a cut and 63 mA at 1.4 mA a TopVia1. An ON join takes the same current through seven islands of 16 cuts and four TopVia1, 45 and 39 mA. The trunks are 3.28 um of TopMetal1, 49 mA at 15 mA/um. These figures are worked from the drawn geometry, not measured.

The upper part is joined by the router's 0.39 um wires, which the process specification allows 0.39 mA on Metal1 and 0.78 mA on Metal2. Several nets there carry more (``case:wire_currents``).

ESD pair
--------

The dantenna pair lies at the bottom edge, with its substrate ties joined and taken to the iovss rail up the right channel in Metal2. The dpantenna pair lies over it, with its well ties joined and taken to the iovdd rail by a Metal5 strap up the left channel. Both diodes' OUT terminals land on the Metal2 plate of the pad strip.

Extraction
----------

The build writes a klayout-pex netlist of each slice (``ufpadskew/kpex.py``, ``kpex --2.5D --blackbox true``), in the schematic's port order. Its devices in parallel are written as one line with their m summed, which is exact for a 2.5D extraction that gives wires no resistance and makes a run of the prbs bench about a third shorter. The sign-off takes it as the slice's netlist (``extracted``), and the prbs and cascode benches run on it. The benches add 1 Tohm from every node to ground, because rail pieces that join their supply only through the ring's other cells float in the extracted cell.

The prbs_magic bench runs the same pattern at the typical corner and the shipped code on Magic's netlist of the slice, and its vce_max_diff_pct holds the two extractions to the extraction_agreement row.
