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

The router (``ufpadskew/router.py``) joins every net that the drawn bands leave apart. For the slice it keeps the wide-line spacings M1.e and Mn.e, because its 0.38 um wires are wider than the 0.30 um at which M1.e starts and run beside wide shapes.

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
     - the ring rails, labelled on Metal3; iovdd and iovss fed as Limits of use states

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

The build writes a klayout-pex netlist of each slice (``ufpadskew/kpex.py``, ``kpex --2.5D --blackbox true``), in the schematic's port order. Its devices in parallel are written as one line with their m summed, which is exact for a 2.5D extraction that gives wires no resistance and makes a run of the prbs bench about a third shorter. The npn13G2 are the exception. The kit's model draws one mismatch sample of the emitter area for each instance, whatever its Nx and m, so a merged line gave the ten drawn devices of QT1 one sample and the sign-off's mismatch runs overstated their spread by a factor of about three. Each drawn HBT is therefore its own line, which makes a run of the prbs bench about a quarter longer than with merged HBTs (220 against 176 s for the prbs deck at the typical corner and code 4 on both forms of the netlist of the layout of commit 4090652, two runs side by side on a loaded machine, whose swing, shares, floor and thermal rise agreed to six digits). doc/levels.rst, Mismatch, gives the spread. klayout-pex numbers the inner nets and the devices differently from one run to the next and orders its capacitors by those numbers, so the same layout gave two texts, and the step study's digest refused the second. The netlist is therefore written with the devices listed by model, parameters and named nets and numbered in that order, the inner nets renamed in the order of the device lines, and the capacitors in the order of their nets. The sign-off takes it as the slice's netlist (``extracted``), and the prbs and cascode benches run on it. The benches add 1 Tohm from every node to ground, because rail pieces that join their supply only through the ring's other cells float in the extracted cell.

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

Limits of use
-------------

The acceptance figures are taken with ideal supplies. Part of the output current flows through the load off chip from its own supply, so the chip's own iovdd current steps with the data, and a supply path of series inductance makes the rails bounce. The V_CE limit holds with at most 0.5 nH on each of iovdd and iovss and 100 pF to 1 nF of decoupling between them on chip. With 1 nH on each rail and no decoupling, Q2 passes the 1.6 V limit at the fast corner.

The prbs_rails bench runs the slice's klayout-pex netlist fed by Magic's netlist of ufp_bias, with the parallel fingers of each MOS device written as one line, behind 0.5 nH on each of iovdd and iovss, with 1 kohm across each inductance, and 100 pF between the two on chip. OUT's load returns to a supply of its own and the resistor at RREF to the board's ground. The inputs and the bank's code follow the chip's own rails, the pad capacitance of OUT and RREF lies on iovss, and vdd and vss stay ideal. At each corner the bench runs PRBS7 at the code with the greatest V_CE behind the path from ``make rails-study`` (``benches/rails_study.toml``), and it adds that study's step difference of 3.5 mV, taken at the fast corner and code 7. Its row rails_vce_max holds the result to 1.6 V. The figures below are from ``signoff sim signoff/pad.toml prbs_rails`` on the working tree that became commit 5bb9861.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - code
     - 0
     - 0
     - 7
   * - vce_max_v (V), row at most 1.6
     - 1.4947
     - 1.4132
     - 1.5392
   * - bounce_v, iovdd over iovss peak to peak (V)
     - 0.0796
     - 0.0829
     - 0.0798
   * - share_q1_pct
     - 49.31
     - 48.83
     - 48.91
   * - share_q2_pct
     - 51.39
     - 51.77
     - 51.78
   * - swing_v (V)
     - 1.2838
     - 1.3099
     - 1.3245
   * - vce_on_min_v (V)
     - 0.5849
     - 0.4502
     - 0.6377
   * - thermal_rise_k (K)
     - 15.08
     - 13.41
     - 17.93

The other prbs rows hold at these codes too. The study ran on the same tree. Behind the path the greatest V_CE was Q2's in every run, 1.4807 to 1.4911 V at typ, 1.3783 to 1.4097 V at slow and 1.5291 to 1.5357 V at fast over codes 0, 4 and 7. At the fast corner and code 7, 0.25 and 0.5 nH with 100 pF, 200 pF, 500 pF and 1 nF gave 1.5098 to 1.5395 V. With 1 nH and no decoupling the rails bounced by 0.33 to 0.42 V peak to peak, and the greatest V_CE reached 1.5465 V at typ (code 0), 1.4628 V at slow (code 0) and 1.6084 V at fast (Q2, code 7).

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

Code sweep
----------

The codes bench (``benches/codes.py``) runs the slice's Magic netlist, which ``signoff extract`` writes for it, at the typical corner, fed by ufp_bias's schematic as in the prbs bench. Each bank code gets one run of the 32-bit pattern 01011111110000000101001100011101 at 10 Gb/s with 20 ps input edges, a 200 ps lead-in and a 1 ps step. The pattern holds single bits of both states, runs of seven of both and runs of two and three, and it has 13 edges, seven rising and six falling.

For every input edge the bench takes the 50 % crossings of nodes M and B, each against its own settled swing, within the bit that follows the edge. The skew of the edge is B's crossing less M's, so a positive skew means that B lags M. The skew of a code is the mean of its rising edges' mean skew and its falling edges' mean skew, so that both senses weigh the same. The kink figure of a code is the largest over its output edges, and its 20-80 % time the mean. The kink-free code is chosen by the rules of the central set design rules (Kink-free code), and the input's edge at Q3's base, after the follower F1, must score 0.02 or less. vce_max_v is the greatest V_CE of any npn13G2 over the eight runs with the step study's 0.5 mV added.

Pole model
~~~~~~~~~~

``ufpadskew/sim/pole.py`` holds section V of the breakdown voltage multiplier paper. The main path is Q1's input pole, H1 = A1 / (1 + s tau_pi1) with A1 = -g_m1 R_L. The auxiliary path is H2 = A2 (1 + s tau_x) / ((1 + s tau_pi3)(1 + s tau_h)) with A2 = g_m3 R_h R_L / r_o1, tau_x = r_o1 C_x and tau_h = R_h C_h. The s^2 coefficient of the numerator of H1 + H2 is A1 tau_pi3 tau_h + A2 tau_x tau_pi1. For a small C_h the second zero z_2 lies in the right half plane. As C_h grows the coefficient passes through zero, and z_2 leaves through infinity to come back as a non-dominant zero in the left half plane, as the paper's figure 11 shows. The model asks for the delay at which that happens,

    tau_h = g_m3 R_h C_x tau_pi1 / (g_m1 tau_pi3),

in which R_L and r_o1 cancel. With the paper's own gains (A1 = -80, A2 = 2.5) and poles this gives 34.9 ps, against the paper's optimum of 1.6 pF on 22 ohm (35.2 ps), and with p_h at 4.5 GHz and the paper's parts (3.0 pF on 7 ohm, 1.5 pF on 11 ohm, 350 ohm and 2.5 pF) the zeros come out near 6.6 GHz and 0.40 THz, the 6.7 GHz and 0.4 THz that the paper states (tests/test_pole.py). Note that the paper's equation 3 with its listed g_m3, R_h, R_L and r_o1 gives A2 near 5 rather than 2.5.

The bench takes every value from the same Magic netlist.

- R_h is the rppd between node B and VCC2 alone, from a DC run at node B's on level.
- C_h of each code is the capacitance at node B of an AC run of the slice's elements with every npn13G2 taken out, the bank's gates at the code, the bottom plates free and every other net held. The run is made at the code's pole frequency 1/(2 pi R_h C_h), found in two passes from 5 GHz. Every MOS is given ``pre_layout=1``, the model's own fringe, which the ufp_capbank3 document (The model's fringe) takes as the physical figure. A net of MOS gates alone is held at ground, where the benches' rshunt leaves it. To this the devices' capacitance at node B from the operating point below is added: Q2's base to its collector (cbc, cbcx and cbep) and Q3's collector (the same and cbcp). C_h therefore holds the off-state residual of each switched-off unit, the switches' resistance, R_h's own capacitance, the wiring and the devices at node B. Q2's base-emitter capacitance, from B to M, is counted in C_x.
- g_m1, g_m3, C_pi (cbe and cbex), r_pi and the base resistance (rbx and 1/gx of each unit) come from ngspice's VBIC operating point of the slice with both inputs at the middle of their swing, where both switches steer half their tails. tau_pi1 = C_pi1 ((R_S1 + r_b1) || r_pi1), where R_S1 is 1/g_m of the follower F2 that drives Q1, and likewise for Q3 with F1.
- C_x is Q1's collector capacitances (cbc, cbcx, cbep, cbcp) and Q2's base-emitter capacitance at the same point, plus the capacitance at node M of the elements other than npn13G2 from an AC run as for node B.

The predicted code is the code whose R_h C_h lies nearest the model's delay. Outside the bank's range it is the end code plus or less whole mean steps, so it can lie below 0 or above 7. The predicted step of R_h C_h is a seventh of the range from code 0 to code 7, as in the bank bench, so that a dead or misplaced LSB lowers the bar of skew_monotonic by a seventh at most and never to zero.

Figures
~~~~~~~

The figures are from ``signoff sim signoff/pad.toml codes --corner typ_1p20V_3p30V_25C`` on the tree of commit 13f5d59. The codes bench in the ``.ci/run`` of commit e8fc0ec on a clean clone printed the same skews, kink figures, edge times and V_CE, with R_h C_h without the devices' capacitance at node B, which that commit left out.

.. list-table::
   :header-rows: 1

   * - Code
     - R_h C_h (ps)
     - Skew (ps)
     - Rising (ps)
     - Falling (ps)
     - Kink
     - 20-80 % (ps)
     - Greatest V_CE (V)
   * - 0
     - 47.17
     - 0.327
     - -1.143
     - 1.797
     - 0
     - 25.81
     - 1.4893
   * - 1
     - 51.63
     - 0.600
     - -0.939
     - 2.138
     - 0
     - 25.07
     - 1.4780
   * - 2
     - 56.31
     - 0.905
     - -0.699
     - 2.508
     - 0
     - 24.53
     - 1.4682
   * - 3
     - 60.72
     - 1.202
     - -0.444
     - 2.848
     - 0
     - 24.01
     - 1.4626
   * - 4
     - 65.75
     - 1.572
     - -0.119
     - 3.262
     - 0
     - 23.59
     - 1.4568
   * - 5
     - 70.22
     - 1.918
     - 0.207
     - 3.630
     - 0
     - 23.21
     - 1.4529
   * - 6
     - 74.85
     - 2.299
     - 0.580
     - 4.017
     - 0
     - 22.93
     - 1.4578
   * - 7
     - 79.27
     - 2.681
     - 0.975
     - 4.387
     - 0
     - 22.65
     - 1.4628

R_h is 120.07 ohm, and C_h runs from 392.9 fF at code 0 to 660.2 fF at code 7, of which 72.0 fF is the devices'. At the middle of the input swing g_m1 is 0.802 S, g_m3 0.0624 S, tau_pi1 3.66 ps, tau_pi3 0.89 ps and C_x 602 fF (404 fF of devices and 199 fF of the other elements at node M). The model asks for 23.2 ps, so the predicted code is -5, below the bank's range. Every output edge of every code scores a kink figure of 0, so all eight codes tie, and the shortest 20-80 % edge makes code 7 the kink-free code. The rows read as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - code_match
     - code_error 12
     - at most 0
     - missed, ``pad:spec:code_match``
   * - code_interior
     - interior 0
     - at least 1
     - missed, ``pad:spec:code_interior``
   * - skew_monotonic
     - 0, steps of 0.27 to 0.38 ps against 2.29 ps
     - at least 1
     - missed, ``pad:spec:skew_monotonic``
   * - codes_vce_max
     - 1.4897 V
     - at most 1.6 V
     - met

.. image:: ufp_doubler_skew.png
   :alt: skew from M to B against the bank code at the typical corner, beside the change of R_h C_h

The plot is made by ``python -m ufpadskew.views.pictures skew`` from the codes bench's output of the same run.

Which is wrong
~~~~~~~~~~~~~~

The kink-free code and the predicted code lie twelve codes apart, and both are at or past the ends of the bank. ``make code-study`` ran the sweep again on the same Magic netlist with the bank's MIM units left out (116 fF of other elements and 72 fF of devices at node B, R_h C_h 22.6 ps, just under the model's 23.2 ps) and with 150, 300 and 600 fF added from node B to ground at code 7. Its figures, from the run on the tree of commit 5f2ee83 in ``benches/code_study.toml``, are these.

.. list-table::
   :header-rows: 1

   * - Netlist
     - M (ps)
     - B (ps)
     - OUT (ps)
     - Kink
     - 20-80 % (ps)
     - Greatest V_CE (V)
   * - bank left out, code 0
     - 22.53
     - 21.41
     - 36.59
     - 0
     - 29.17
     - 1.6397
   * - bank, code 0
     - 24.42
     - 24.63
     - 32.52
     - 0
     - 25.81
     - 1.4893
   * - bank, code 7
     - 26.02
     - 28.57
     - 30.54
     - 0
     - 22.65
     - 1.4628
   * - code 7 and 150 fF
     - 26.88
     - 31.18
     - 30.06
     - 0
     - 21.95
     - 1.4823
   * - code 7 and 300 fF
     - 27.68
     - 33.98
     - 29.74
     - 0
     - 21.47
     - 1.5030
   * - code 7 and 600 fF
     - 29.21
     - 40.50
     - 29.36
     - 0
     - 20.84
     - 1.5435

M, B and OUT are the mean 50 % crossings after the input edge. Three things follow from them.

- No C_h from the bank left out to 600 fF added makes a dip in the output edge. The edge shortens with every step of C_h, and OUT's crossing comes earlier (32.52 ps at code 0, 30.54 ps at code 7), which fits Q2's base being held steadier while M moves, though the runs do not separate that. The tie-break of the kink-free choice therefore goes to the largest C_h on offer. No bank range therefore puts the sweep's choice inside it, and ``pad:spec:code_interior`` cannot be met by resizing the bank.
- The model's criterion is met over the whole range. With the bank left out R_h C_h lies just under the model's delay, where z_2 has only just come back into the right half plane far out in frequency, and a C_h small enough to bring it into the band cannot be had at node B, whose own elements and devices give 188 fF. A right-half-plane zero would show as OUT moving the wrong way at the start of an edge. That move is at most 1.16 % of the swing with the bank left out and 0.96 % at code 0, with no step between them. The model marks the onset of a fault that this slice does not show, and it cannot predict a choice made by edge speed, which the paper's model leaves to the output pole that it ignores.
- Node B follows M. Its crossing moves 0.56 ps a code, about an eighth of R_h times the bank's step. Q2's base-emitter capacitance, 304 fF at the switching point and half of C_x, ties B to M, while the model drives B through R_h alone. The skew from M to B therefore rises by 0.27 to 0.38 ps a code, which is what fails skew_monotonic against the model's step of 4.58 ps.

So the prediction is wrong as a predictor of the kink-free code, and the kink-free rule picks an end code in this slice. Neither was changed. The greatest V_CE is least at code 5 (1.4529 V), and the bank's role in this slice is the division of the swing more than the timing. The shipped code stays 4.

Figures beside the sweep
~~~~~~~~~~~~~~~~~~~~~~~~

The bench runs code 4 once more on the klayout-pex netlist. Its rising and falling skews are -0.131 and 3.360 ps against -0.119 and 3.262 ps on Magic's, so the row codes_skew_extractions reads 0.097 ps against its 0.5 ps. An exchange of the rising and falling edges would read 3.4 ps, and a factor of 2 on the mean skew 1.6 ps. Its mean 20-80 % edge is 22.42 ps against 23.59 ps, 4.96 % apart, against the 15 % of codes_edge_extractions.

R_h C_h at code 4 is also computed from the drawn R_h (the kit's 260 ohm a square over the 0.4355 squares of the 10 by 4.355 um body and 35 ohm um at each head, 120.23 ohm), the bank bench's 365.98 fF with the MOS fringe and the devices' 72.0 fF. That gives 52.7 ps against the model's 65.8 ps, a ratio of 1.25, held by pole_hand_match to 0.75 to 1.5. The rest is the wiring and R_h's own capacitance at node B, which the hand figure leaves out.

The sweep runs the sign-off's netlist, which leaves out the MOS fringe, while the model takes the bank with it. At code 0 that is 177 fF against 208 fF of the bank (ufp_capbank3, The model's fringe), about 3.7 ps of R_h C_h or 0.8 of a code step.

Faults
------

Two fault patches leave out the bleeds at M and M_N. ``bleed_drawn_removed`` leaves them out of the drawn slice only, and LVS must fail, as it did in the ``.ci/run`` of commit 9e85c96. ``bleed_removed`` leaves them out of the drawn slice and of its schematic, so the sign-off's copy draws and extracts the slice again, makes the step study again on its klayout-pex netlist, and the vce_max row must fail. That takes about 25 minutes on six cores, so it carries ``release = true`` and runs with ``signoff run --release`` only. In the release run on the tree of commit 2a30cf5 it was caught: vce_max reached 1.7338 V at the fast corner, with four of the nine runs over 1.6 V.

The bank's two faults, the gate of b0 cut and bits b0 and b2 swapped, are caught by lvs and by the bank bench's bank_monotonic in every run. Each also has an entry that must fail skew_monotonic in the codes bench, which cannot be met: the row is missed on the good slice too (finding 36 of the design review), and the sign-off hands the bench no netlist of a layout that fails lvs. Both stand as listed misses.
