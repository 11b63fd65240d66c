Output slice levels
===================

ufp_doubler is the BV-doubler output slice. Two stacked npn13G2 (Q1 and Q2) switch OUT between VCC and VCC less the swing, and the base of the upper one (node B) is driven by a third switch (Q3) through R_h, so that each of Q1 and Q2 takes about half of the swing and neither sees more than the 1.6 V V_CE limit. This document gives the slice's schematic, the level calculation that sizes it at the three locked corners, and the figures of its schematic in the prbs and cascode benches. The layout, the bias cell ufp_bias and both extractions come in later steps, and until then the layout items of the prbs rows stay in ``signoff/pending``.

The slice
---------

The input is a differential CML pair, high at iovdd and low 0.4 V under it. Each side has two emitter followers. The main switch (Q1 and its partner Q1N) takes the second follower's output, and the auxiliary switch (Q3 and Q3N) takes the first one's, so Q3's base sits one V_BE higher than Q1's. Both switches are differential, so their common emitters E1 and E3 stay put between states. The main side takes A_N, so that OUT follows A.

Q1's collector M is Q2's emitter. Q2's collector is OUT, with the 50 ohm back termination to iovdd and the ESD pair. Q2's base is node B, which R_h holds at VCC2 while Q3 is off and Q3 pulls down by I_C3 R_h while it is on, with ufp_capbank3 at B to time it. The partner of the main switch drives a stack of its own (Q2N with its base on VCC2 and a 12.5 ohm dummy load), so that Q1N carries the tail current under the limit. The partner of Q3 returns to VCC2 through a copy of R_h, so that VCC2 carries a constant current.

The tails are npn13G2 current sources with emitter degeneration, mirrored from the IBIAS and IAUX inputs. Each reference has a diode in series with its collector and an sg13_hv nmos helper that drives the tail's base line, so that its V_CE stays near the helper's V_GS and the base currents do not load the input.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Role
   * - XF1, XF1N
     - npn13G2 Nx=10, 1.2 kohm rppd load
     - first input followers; their outputs A1 and A1N drive Q3 and Q3N
   * - XF2, XF2N with XD2, XD2N
     - npn13G2 Nx=10, 532 ohm rppd load; diode-connected npn13G2 Nx=5
     - second followers; the diode in each collector keeps its V_CE near one V_BE
   * - XQ1, XQ1N
     - npn13G2 Nx=5 m=10
     - main switch
   * - XQ2
     - npn13G2 Nx=5 m=10
     - upper device of the stack, collector at OUT
   * - XQ2N, XRD
     - npn13G2 Nx=5 m=10 with its base on VCC2; 12.5 ohm rppd
     - partner stack and its dummy load
   * - XRBL, XRBLN
     - 2.6 kohm rppd from M and M_N to E1
     - bleeds, 0.38 to 0.56 mA, which hold M and M_N while their switch is off
   * - XQ3, XQ3N
     - npn13G2 Nx=5
     - auxiliary switch
   * - XRH, XRHN
     - 120 ohm rppd, w=10 um
     - R_h and its copy in the partner's collector
   * - XCB
     - ufp_capbank3
     - C_h at node B, code at B2 B1 B0
   * - XQT1, XRE1
     - npn13G2 Nx=5 m=10; rsil, 50 units in parallel
     - main tail, 50 times the IBIAS reference
   * - XQT3, XRE3, XD3
     - npn13G2 Nx=10; rsil, 5 units; diode-connected npn13G2 Nx=5
     - auxiliary tail, 5 times the IAUX reference; the diode keeps its V_CE a V_BE under E3
   * - XRK1, XRK3
     - 1.3 kohm and 5 kohm rppd to iovss
     - hold E1 and the auxiliary tail's collector low while IBIAS or IAUX is absent
   * - XDR1, XQR1, XMH1, XRL1, XRR1
     - npn13G2 Nx=1 twice, sg13_hv nmos 50/0.45 um, rppd, rsil
     - IBIAS reference with its helper
   * - XDR3, XQR3, XMH3, XRL3, XRR3
     - npn13G2 Nx=2 twice, sg13_hv nmos 50/0.45 um, rppd, rsil
     - IAUX reference with its helper
   * - XDN, XDP
     - dantenna and dpantenna, two fingers of 27.78 by 1.26 um each
     - ESD pair from OUT to iovss and iovdd

R_h, the termination and the bleeds are rppd. Its 260 ohm a square puts 120 ohm in a body of 10 by 4.4 um, where rsil at 7 ohm a square would need 17 squares and many times the area and capacitance at node B. The same type for R_h and the termination lets the bias cell reference both tail currents to one resistor type. The termination (40 um), the dummy load (70 um) and R_h (10 um) are as narrow as a margin of 1.5 on the process specification's current density allows, or wider, so that the slice fits its 80 by 180 um frame (doc/ufp_doubler.rst). The follower loads (3.2 and 5 um) and the rsil units (2 um) are as wide as the current density asks (Resistor currents, below). The degeneration resistors are rsil, in equal units, so that each mirror ratio is set by counting units. The ESD pair is the kit's dantenna and dpantenna, which Magic's extraction and the kit's LVS deck both recognise, where the kit's diodevdd and diodevss devices would need an extraction of the project's own.

The ports are those of the plan, with IAUX added for the auxiliary tail's reference.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - A, A_N
     - input
     - differential CML, high at iovdd, low 0.4 V under it
   * - OUT
     - output
     - VCC less the swing to VCC, following A
   * - B2 B1 B0
     - input
     - bank code at iovdd or iovss
   * - VCC2
     - input
     - B_off, from ufp_bias
   * - IBIAS, IAUX
     - input
     - currents into the slice from ufp_bias, for the main and the auxiliary tail
   * - iovdd iovss vdd vss
     - supply
     - ring rails; vdd and vss pass through

ufp_cascode is the same slice without the auxiliary switch, its tail and its reference. Its port VB holds Q2's and Q2N's bases through R_h at B_on of the level calculation, so that Q1's on-state level is the doubler's.

The level calculation
---------------------

``ufpadskew/sim/levels.py`` follows section IV of the breakdown voltage multiplier paper with SG13G2 devices. It reads the corners, the V_CE limit, the floor row, the swing row and the bias cell's VCC2 tolerance from the locked limits file, and the sizes of every device from the schematic, whose nets it checks against the equations. It takes every V_BE and current gain from DC ngspice runs of single npn13G2 at their emitter current and V_CE (self-heating included), every resistor from a DC run of its own size at its current and the corner's resistor model, and each helper's V_GS from a sweep with its source at the base line. It repeats until no level moves by more than 50 uV.

Three figures are chosen at each corner:

- The tail current gives a swing of 1.30 V, the swing row's 1.2 V with room for the bias cell's 3 % and the extracted slice.
- VCC2 puts M_off 20 mV under the middle of OUT_high and E1, so that Q1 takes less of the off-state V_CE than Q2, whose emitter does not dip at the crossing.
- I_C3 puts M_on in the middle of E1 and OUT_low, so that Q1 and Q2 share the on-state V_CE. I_C3 R_h is then half the swing less Q2's V_BE step from its bleed current to its on current, which grows with temperature, so IAUX has its own reference (finding 18 of the design review) and the 1.6 V stretch row of the swing is given up.

Every HBT is then listed with its V_CE in both states. The off-state V_CE of Q1, Q2, Q3 and their partners moves one for one with VCC2, so each is taken with VCC2 30 mV off its target in the sense that raises it. A static V_CE over 1.35 V (1.40 V for Q2 and Q2N), a conducting one under the 0.45 V floor, or an off-state V_CE over the 1.6 V limit once the crossing dip of its emitter node (E1 or E3) is added, is an error. The dip is taken with both inputs at the middle of their swing and the switch at half its current.

``make levels`` writes the targets of each corner to ``benches/levels.toml``, which the benches read, and ``make test`` runs the calculation with ``--check`` and prints the table below.

Targets by corner
-----------------

From ``python -m ufpadskew.sim.levels`` on the tree of commit ac2d5f1, which ``make levels-check`` gave again in the ``.ci/run`` of commit ddc6bad.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - VCC2 (V)
     - 2.7416
     - 2.4402
     - 3.0434
   * - IBIAS (mA)
     - 1.0614
     - 1.0202
     - 1.0862
   * - IAUX (mA)
     - 0.7563
     - 0.5606
     - 0.9079
   * - main tail (mA)
     - 52.48
     - 49.93
     - 55.42
   * - I_C3 (mA)
     - 3.895
     - 2.893
     - 4.771
   * - R_h (ohm)
     - 120.0
     - 134.3
     - 107.4
   * - I_C3 R_h, the B step (V)
     - 0.477
     - 0.421
     - 0.515
   * - r = I_C3 R_h / (tail R_L)
     - 0.367
     - 0.323
     - 0.396
   * - bleed of M, off state (mA)
     - 0.475
     - 0.384
     - 0.560
   * - crossing dip of E1 / E3 (V)
     - 0.157 / 0.167
     - 0.141 / 0.159
     - 0.167 / 0.173
   * - E1, on / off (V)
     - 0.774 / 0.780
     - 0.714 / 0.719
     - 0.931 / 0.937
   * - M, on / off (V)
     - 1.381 / 2.014
     - 1.202 / 1.834
     - 1.609 / 2.242
   * - B, on / off (V)
     - 2.264 / 2.742
     - 2.020 / 2.440
     - 2.528 / 3.043
   * - OUT, on / off (V)
     - 1.988 / 3.288
     - 1.690 / 2.990
     - 2.287 / 3.587
   * - E3 (V)
     - 1.619
     - 1.494
     - 1.818

Static V_CE of every HBT in volts, in the on state (OUT low) and the off state, with VCC2 at its tolerance where it moves the figure. The margin is the least of the target, the floor and the dipped limit at that corner.

.. list-table::
   :header-rows: 1

   * - Device
     - typ on / off
     - slow on / off
     - fast on / off
     - least margin (V), where
   * - F1, F1N
     - 0.814 / 1.208
     - 0.723 / 1.114
     - 0.870 / 1.264
     - 0.086, fast target
   * - F2, F2N
     - 0.814 / 1.206
     - 0.723 / 1.113
     - 0.870 / 1.263
     - 0.087, fast target
   * - D2, D2N
     - 0.829 / 0.819
     - 0.745 / 0.729
     - 0.881 / 0.874
     - 0.279, slow floor
   * - Q1
     - 0.607 / 1.264
     - 0.488 / 1.145
     - 0.678 / 1.335
     - 0.015, fast target
   * - Q1N
     - 1.270 / 1.081
     - 1.150 / 0.906
     - 1.341 / 1.189
     - 0.009, fast target
   * - Q2
     - 0.607 / 1.304
     - 0.488 / 1.185
     - 0.678 / 1.375
     - 0.025, fast target
   * - Q2N
     - 1.310 / 0.784
     - 1.190 / 0.687
     - 1.382 / 0.847
     - 0.018, fast target
   * - Q3
     - 0.645 / 1.153
     - 0.525 / 0.975
     - 0.711 / 1.256
     - 0.075, slow floor
   * - Q3N
     - 1.153 / 0.655
     - 0.976 / 0.557
     - 1.256 / 0.713
     - 0.094, fast target
   * - QT1
     - 0.722 / 0.728
     - 0.640 / 0.645
     - 0.892 / 0.898
     - 0.190, slow floor
   * - QT3, D3
     - 0.716, 0.865
     - 0.672, 0.781
     - 0.874, 0.911
     - 0.222, slow floor
   * - DR1, QR1
     - 0.882, 1.034
     - 0.818, 1.139
     - 0.918, 0.954
     - 0.211, slow target
   * - DR3, QR3
     - 0.835, 0.994
     - 0.744, 1.027
     - 0.886, 0.938
     - 0.294, slow floor

The floor of Q1 and Q2 at the slow corner (0.488 V) and the off-state V_CE at the fast corner (Q1 and Q1N within 15 mV of 1.35 V with VCC2 at its tolerance) are the two bounds that the design sits between. A DC run of the whole schematic at the targets, the deck of tests/test_levels.py, agrees with every level of the table within 0.53 mV at all three corners (the node ON of the partner at the fast corner) on the tree of commit ddc6bad. The test holds it to 20 mV.

Resistor currents
-----------------

``make currents`` (``ufpadskew/sim/currents.py``) holds every resistor of the schematic to the current limits of the SG13G2 Process Specification, which the rule table holds in its ``[current]`` table. Each resistor is run alone in ngspice at each of the three corners, with its nets held at the levels of ``benches/levels.toml`` in both static states, and its greatest current is taken. An rppd unit is held to IMRPPD, 1.2 mA per um of width (section 2.8 Rppd). Section 2.7 Rsil limits rsil by its contacts, so the current of an rsil unit is divided over the contacts of one head and held to JMAXCNT, 0.3 mA a contact (section 2.15 Maximum Current Densities). The contacts that fit across a head follow from Cnt.a, Cnt.b and the GatPoly enclosure Cnt.d, six across 2 um, and the count is checked against the kit's rsil PCell code for the same width. ``make test`` runs the command, which exits with an error that names every resistor past its limit.

The specification states both limits for 11 years at 105 C and gives no derating to other temperatures, so they are applied as stated, although the slice runs at up to 150 C (the slow corner's 125 C and the 25 K of the thermal_rise row). The check at that temperature stays open as ``case:em_derating``. The greatest currents are those of the fast corner, where the resistors are lowest.

The first run of the check, on the tree of commit 88c227c, found the follower loads (rppd, 1 um wide) at 2.1 to 3.2 times IMRPPD and every rsil unit (1 um wide, three contacts a head) 1 to 23 % over JMAXCNT. The follower loads are now 3.2 and 5 um wide and the rsil units 2 um wide, each with its length set so that its resistance at the typical corner is unchanged within 0.02 %, and every resistor has a margin of at least 1.5. The level targets and the step study were made again on the new schematic. The drawn rsil must use square contacts, because the kit's rsil PCell draws one ContBar across each head and the specification gives no limit for a ContBar. The kit's technology parameter file gives rsil 0.11 mA a contact (rsilG2_ikspec), under the specification's 0.3 mA, and the check follows the specification.

The wider resistors moved the prbs bench's schematic items by little. In the ``.ci/run`` of commit 44f2659 on a clean clone they gave a greatest V_CE of 1.5481 V with the step study's 1.4 mV, shares of 47.06 % and 52.36 % at their extremes, a least swing of 1.302 V, a least on-state V_CE of 0.461 V and a greatest thermal rise of 19.04 K, and the cascode's least top share was 78.54 %.

To fit the drawn slice into its 80 by 180 um frame, the schematic was changed again. The termination went from 100 by 19 um to 40 by 7.44 um, the dummy load from 100 by 4.54 um to 70 by 3.095 um, and R_h and its copy from 30 by 13.59 um to 10 by 4.355 um, each with its resistance at the typical corner kept within 0.07 %. Every rsil unit went from 13.24 to 3.31 um long, which quarters the tail degeneration. XQ1, XQ1N, XQ2, XQ2N and XQT1 went from Nx=10 m=5 to Nx=5 m=10, the same fifty emitters in rows of five, and XD2 and XD2N from Nx=10 to Nx=5. After the change the level calculation did not settle within 12 passes at the fast corner, where the change of ER1 from one pass to the next shrank by a factor of about 0.7, so its limit is now 20 passes of the same 50 uV test. The new degeneration and devices moved the IBIAS target by +0.72 % at typ, +1.16 % at slow and -0.37 % at fast, and ufp_bias's IBIAS mirror was widened by 0.56 % to follow it (doc/ufp_bias.rst).

From ``make currents`` on the tree committed as 9e85c96. The current is that of the whole instance, and the density is that of one unit.

========  ================  ============  =============  ============  ============  ======
Resistor  Device            Current over  Corner, state  Current (mA)  Density       Margin
========  ================  ============  =============  ============  ============  ======
XRF1      rppd, 3.2 um      3.2 um        fast, on       2.542         0.795 mA/um   1.51
XRF1N     rppd, 3.2 um      3.2 um        fast, off      2.542         0.795 mA/um   1.51
XRF2      rppd, 5 um        5 um          fast, on       3.876         0.775 mA/um   1.55
XRF2N     rppd, 5 um        5 um          fast, off      3.876         0.775 mA/um   1.55
XRT       rppd, 40 um       40 um         fast, on       29.212        0.730 mA/um   1.64
XRBL      rppd, 1 um        1 um          fast, off      0.560         0.560 mA/um   2.14
XRBLN     rppd, 1 um        1 um          fast, on       0.563         0.563 mA/um   2.13
XRK1      rppd, 1 um        1 um          fast, off      0.797         0.797 mA/um   1.51
XRD       rppd, 70 um       70 um         fast, off      55.482        0.793 mA/um   1.51
XRH       rppd, 10 um       10 um         fast, on       4.754         0.475 mA/um   2.52
XRHN      rppd, 10 um       10 um         fast, off      4.728         0.473 mA/um   2.54
XRE1      rsil, 2 um, m=50  6 contacts    fast, on       55.306        0.184 mA/Cnt  1.63
XRK3      rppd, 1 um        1 um          fast, off      0.203         0.203 mA/um   5.91
XRE3      rsil, 2 um, m=5   6 contacts    fast, on       4.531         0.151 mA/Cnt  1.99
XRR1      rsil, 2 um        6 contacts    fast, on       1.082         0.180 mA/Cnt  1.66
XRL1      rppd, 1 um        1 um          fast, on       0.547         0.547 mA/um   2.20
XRR3      rsil, 2 um        6 contacts    fast, on       0.893         0.149 mA/Cnt  2.02
XRL3      rppd, 1 um        1 um          fast, on       0.527         0.527 mA/um   2.28
========  ================  ============  =============  ============  ============  ======

Operating point over temperature and supply
-------------------------------------------

``make op-grid`` (``ufpadskew/sim/opgrid.py``) finds the operating point of the slice's schematic fed by ufp_bias's schematic, as the prbs bench joins them, at each process with the resistor, capacitor and HBT corners that the locked corners pair with it, at -40, 0, 25, 85, 105 and 125 C, at iovdd of 3.0, 3.3 and 3.6 V and with the input held in each state at bank code 0. The input levels keep their distance from iovdd that the level calculation set. Every HBT keeps its self-heating. The run writes ``benches/op_grid.toml`` with VCC2, IBIAS, IAUX, the iovdd current and the greatest static V_CE with its device at each of the 108 points, and prints the points that find no operating point or hold a V_CE over the 1.6 V limit. It took 61 s with five jobs (``--jobs 5``) on five cores and 136 s with two jobs on two cores, on the tree of commit d31af9b, and both runs wrote the committed file again unchanged. It is not part of ``make test``. The file holds the digest of the netlists it ran on, and ``tests/test_opgrid.py`` fails when the schematics have changed since. The test also holds the committed file at the locked corners against the level calculation (VCC2 within 30 mV and IBIAS within 2 %, which no other corner's targets meet, the greatest static V_CE within 50 mV of the level table's, and the iovdd current within 3 % of the level calculation's currents plus ufp_bias's own).

With self-heating on, ngspice found no operating point at the typical process at 105 C and 125 C, and at the fast process with 3.6 V at 125 C. The first Newton steps of the whole slice drive the thermal node of one HBT (Q3 or Q3N at the fast process, 3.6 V and 125 C, found by turning self-heating off one group of HBTs at a time) to a temperature where the model returns NaN, and neither gmin nor source stepping recovers from it. Every bench deck of the slice and of ufp_bias therefore gives each HBT's thermal node a nodeset at zero rise. ngspice holds the nodesets while the circuit converges and then releases them, so the operating point is that of the full electro-thermal circuit. A point that still finds none is tried again from nodesets of every node of the same point at 25 C, and then by a DC sweep of the temperature from 25 C in 5 C steps, each step starting from the one before. The grid records which start found each point. The prbs and cascode benches start again from 25 C in the same way when ngspice reports that it could not find the operating point of their transient (tests/test_slice.py).

The sweep was added when the resized slice left the fast process at 125 C, 3.3 V and the off state without an operating point from either start. Turning self-heating off did not help. A single npn13G2 of one emitter with every terminal on a source fails plain Newton at 120 C and over at the fast HBT corner, while Nx=5 and Nx=10 converge at the same bias, and a scratch copy of the model card with its avalanche term (avc1) at zero, or with a nonzero ikp (the kit gives ikp = 0), converges. The sweep's end point agrees with a plain ``op`` within 6 uV and 1 mK where both converge.

Each point also gives the least V_CE of a conducting npn13G2 with its device. A device conducts in a state where its V_BE lies within three thermal voltages of its greatest V_BE over both states of the same process, temperature and supply, which is the prbs bench's rule for its settled instants. A point under the 0.4 V floor of the vce_on_min row is a miss, as is one over 1.6 V, and ``signoff/pending`` lists every miss in the row ``case:op_grid`` (tests/test_opgrid.py).

From ``make op-grid`` with six jobs on the working tree that became commit 161efca, 2 min 59 s on eight cores shared with other runs. Every point converged, 105 with the thermal nodesets alone, the slow process at 125 C and 3.3 V in both states from the start at 25 C, and the fast process at 125 C, 3.3 V, off, by the sweep. Every figure but the floor is that of the run on the tree of commit 9e85c96.

=======  =========  ======================  ===========  ===========  ==============================  ==============================
Process  Converged  VCC2 at 3.0/3.3/3.6 V   IBIAS (mA)   IAUX (mA)    Greatest static V_CE            Least V_CE of a conducting HBT
=======  =========  ======================  ===========  ===========  ==============================  ==============================
tt       36 of 36   2.445/2.742/3.039 V     1.050-1.093  0.616-0.830  Q2N 1.359 V, -40 C, 3.6 V, on   QT3 0.291 V, -40 C, 3.0 V
ss       36 of 36   2.441/2.738/3.035 V     1.007-1.052  0.566-0.759  Q2N 1.367 V, -40 C, 3.6 V, on   QT3 0.269 V, -40 C, 3.0 V
ff       36 of 36   2.448/2.745/3.042 V     1.105-1.147  0.679-0.919  Q2N 1.355 V, -40 C, 3.6 V, on   Q2 0.290 V, 125 C, 3.6 V, on
=======  =========  ======================  ===========  ===========  ==============================  ==============================

VCC2 moves by at most 2.7 mV over temperature at any process and supply. The iovdd current runs from 60.4 mA (ss, 3.0 V) to 85.1 mA (ff, 3.6 V). The locked rows bind at the locked corners only, and no point of the grid holds a static V_CE over 1.6 V.

The floor is missed at 19 points, at two ends of the grid. At -40 C and 0 C with iovdd at 3.0 V the tails run short of room: E1 and E3 sit three V_BE under the input's high level, so QT3's V_CE falls to 0.269 to 0.388 V and QT1's to about 0.32 V beside it. At 85 to 125 C with iovdd at 3.3 or 3.6 V, Q2's on-state V_CE falls to 0.290 to 0.390 V. The main tail rises with iovdd and with temperature, and the wider swing takes OUT_low down towards M_on. The iovdd current of the grid rises by 11 to 16 % from 3.0 to 3.6 V at every process, temperature and state. Most of it is self-heating: QT1 heats with its V_CE while its reference QR1 does not follow, and 17 mV of degeneration lets a small difference of their V_BE move the tail. In a scratch copy of the schematic with every npn13G2 at selft=0, the operating point of the grid's deck gave a swing of 1.327 and 1.346 V at 3.0 and 3.6 V (typical process, 25 C, on state), against 1.250 and 1.383 V with self-heating on, and 1.386 against 1.509 V at the fast process, 125 C and 3.6 V. Both ends and their figures are the row ``case:op_grid``, and the section below weighs a larger degeneration against them.

Mismatch
--------

The kit's npn13G2 draws one sample of its emitter area for each instance, a Gaussian of 10 % one sigma, whatever its Nx and its m. Its MOS and resistors draw their samples with a spread that falls with their area. A single Nx=1 device is therefore as uncertain as ten emitters, and the ten drawn devices of QT1 average their samples only where each is an instance of its own. The slice's klayout-pex netlist writes every drawn HBT as its own line for that reason (doc/ufp_doubler.rst, Extraction), while the schematic keeps Nx=5 m=10, on which a mismatch run gives the ten devices one sample.

``make spread-study`` (``ufpadskew/sim/spread.py``) finds the cause. It runs the slice's schematic with every npn13G2 of m devices written apart, as drawn, fed by ufp_bias's schematic, at the typical corner in the on state, with 30 seeds from 2100. In each group only the named devices draw their samples and every other device of the kit has mm_ok=0. Ammeters in the emitter legs of the two tails give the main tail and I_C3. It writes ``benches/spread_study.toml``. The table is from its run on the working tree that became commit 161efca, 6 min 7 s with five jobs on eight cores shared with other runs.

.. list-table::
   :header-rows: 1

   * - Devices that draw their samples
     - Main tail, one sigma
     - I_C3, one sigma
     - IBIAS, one sigma
   * - every device
     - 9.41 %
     - 8.19 %
     - 1.03 %
   * - XQR1, the main tail's reference
     - 7.89 %
     - 0
     - 0.01 %
   * - XQT1, ten devices
     - 2.35 %
     - 0
     - 0
   * - XRR1, XRE1, XDR1, XMH1, XRL1, XRK1, each
     - 0.10 % at most
     - 0
     - 0
   * - XQR3, the auxiliary tail's reference
     - 0.01 %
     - 7.88 %
     - 0
   * - XQT3
     - 0.01 %
     - 7.90 %
     - 0
   * - XRR3, XRE3, XDR3, XD3, XRK3, XMH3, XRL3, each
     - 0
     - 0.11 % at most
     - 0
   * - ufp_bias, every device
     - 1.01 %
     - 0.75 %
     - 1.04 %
   * - ufp_bias XMA and XMB, XA1, XQ1_0 to XQ1_15
     - 0.52, 0.45 and 0.36 %
     - 0.12 % at most
     - 0.53, 0.46 and 0.37 %
   * - ufp_bias XRA, XRB and XR1, XA2, XQN_0 to XQN_31, XRON
     - 0.27 % at most
     - 0.03 % at most
     - 0.28 % at most

The means are 52.5 to 54.0 mA for the main tail, 3.6 to 3.7 mA for I_C3 and 1.068 mA for IBIAS. With 30 samples a sigma is known to about 13 %, so the groups' parts add up to the whole only within that.

The main tail's spread comes from its two HBTs, the reference QR1 and the ten devices of QT1, and I_C3's from QR3 and QT3. Every resistor, the helpers and the diodes add less than 0.2 %, and ufp_bias adds its IBIAS spread of about 1 %, mostly from the core amplifier XA1 and the mirror XMA and XMB. A 10 % area step moves a V_BE by 2.5 mV at 25 C, which is not small against the 17 mV that one rsil unit of 3.31 um drops at the reference's current, and the reference is one Nx=1 device against a tail of fifty emitters. The same degeneration of 12 mV at the auxiliary tail gives I_C3 its spread, and node B's step of I_C3 R_h moves M_on and the shares with it.

The statics bench (``benches/statics.py`` with ``ufpadskew/sim/statics.py``) holds the slice over mismatch. It finds the operating point of the slice's klayout-pex netlist, fed by ufp_bias's schematic as the prbs bench feeds it, in the on state, alters the inputs to the off state and finds it again in the same ngspice run, so that both states hold one sample. It prints the swing, both shares, the least V_CE of a conducting HBT by the rule above, the greatest static V_CE and the iovdd current of each state. The project rows statics_swing, statics_share_q1, statics_share_q2, statics_floor and statics_vce_max hold it at 30 samples with the 3sigma statistic to the bounds of the swing, share, vce_on_min and vce_max rows. It takes under a minute for 30 samples on eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Samples
     - Sigma
     - Mean less or plus 3 sigma
   * - swing_v
     - at least 1.2 V
     - 1.092 to 1.461 V
     - 88.0 mV
     - 1.024 V, missed
   * - share_q1_pct
     - 40 to 60 %
     - 39.48 to 56.22 %
     - 4.80
     - 35.08 %, missed
   * - share_q2_pct
     - 40 to 60 %
     - 42.79 to 60.78 %
     - 4.90
     - 64.79 %, missed
   * - vce_on_min_v
     - at least 0.4 V
     - 0.410 to 0.635 V
     - 58.4 mV
     - 0.381 V, missed
   * - vce_max_v
     - at most 1.6 V
     - 1.271 to 1.291 V
     - 5.6 mV
     - 1.296 V, met
   * - supply_ma
     -
     - 62.2 to 76.8 mA
     - 3.56 mA
     -

The figures are from the sign-off's own draw of 30 samples in the ``.ci/run`` of commit 5008ae5. Which sample each device takes follows the netlist's device lines, which klayout-pex varied from run to run until that commit fixed their order, so an earlier run with the same draw gave other figures. On the working tree that became commit 161efca the same draw met the floor at 0.425 V. The same bench with the seed 2112 (``--seed 2112``, on that tree) missed the floor as well (0.357 V), with a swing of 1.205 to 1.503 V and shares of 38.4 to 63.9 %.

The prbs bench itself was run over mismatch with its own draw, ``signoff sim signoff/pad.toml prbs --samples 15 --seed 2112 --corner typ_1p20V_3p30V_25C,fast_1p32V_3p60V_m40C -j 6`` on the working tree of commit 90a8c58, 38 min on six cores. Each sample runs codes 0, 4 and 7, and the figures below are the extremes over the samples and codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples measured
     - swing_v
     - share_q1_pct
     - share_q2_pct
     - vce_on_min_v
     - vce_max_v
   * - typ
     - 15 of 15
     - 1.2108 to 1.4962 V
     - 39.20 to 64.23 %
     - 35.35 to 59.67 %
     - 0.4204 to 0.6365 V
     - 1.4346 to 1.5235 V
   * - fast
     - 13 of 15
     - 1.2443 to 1.5441 V
     - 39.10 to 65.57 %
     - 33.87 to 59.83 %
     - 0.4664 to 0.6880 V
     - 1.4779 to 1.5611 V

The swing and the floor hold in every measured sample, and V_CE stays under 1.6 V. The shares leave their band in two samples at both corners, 21120006 (Q1 at 62.5 to 64.2 % at typ) and 21120007 (Q1 at 39.2 %). At the fast corner sample 21120005 found no operating point at the start of its transient, even from the operating point at 25 C, where ngspice gave up on ufp_bias's core device XQ1_0, and sample 21120008 did not finish within the bench's 10 minutes. Run alone on one core, that sample's code 0 took 20 min against about 2 min for the others, and ngspice warned 746 times that the voltage across the zero resistor XRZ of ufp_bias's IAUX amplifier XA3 passed the rppd model's vmax, so both failures point at ufp_bias over mismatch at the fast corner. All four are the row ``case:prbs_mismatch``.

``make statics-check``, a stage of ``make test``, runs one sample (seed 2112 at the typical corner) on the klayout-pex netlist both ways: the statics bench's operating points, and the prbs bench's circuit at the shipped code with the codes bench's 32-bit pattern, whose runs of seven settle both states. It holds the swing within 2 % and both shares and the floor within 1.5 points and 20 mV of the switched run's settled figures, which a factor of two in the swing and swapped shares both break, and a swapped state fails as a negative swing. In its run on the working tree that became commit 161efca, and again in the .ci/run of commit 90a8c58, the two gave a swing of 1.1899 and 1.1850 V, Q1's share 54.68 and 55.09 %, Q2's 45.30 and 45.57 % and a floor of 0.5840 and 0.5889 V, each within its bound.

The variants of the study weigh the fixes that change the degeneration alone. Each is run as the groups are, with every device drawing its samples, and also without mismatch at the grid's coldest low-supply point (typical process, -40 C, 3.0 V) and its hottest high-supply point (fast process, 125 C, 3.6 V), both in the on state.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Main tail, one sigma
     - I_C3, one sigma
     - QT1, QT3 at tt, -40 C, 3.0 V
     - Q2 at ff, 125 C, 3.6 V
   * - as written, m=10 one sample
     - 11.41 %
     - 10.99 %
     - 0.320, 0.291 V
     - 0.290 V
   * - as drawn, each HBT apart
     - 9.41 %
     - 8.19 %
     - 0.320, 0.291 V
     - 0.290 V
   * - as drawn, rppd tails of 0.5 um
     - 4.42 %
     - 4.05 %
     - 0.228, 0.217 V
     - 0.351 V
   * - as drawn, rppd tails of 1 um
     - 3.20 %
     - 2.95 %
     - 0.168, 0.165 V
     - 0.368 V

Writing QT1's ten devices apart takes its part of the main tail's spread from about 8 % to 2.35 %, which leaves QR1's. The rppd tails replace the four degeneration resistors by rppd units of 2 um with the counts kept, whose heads and 260 ohm a square drop 0.1 to 0.17 V. They take the main tail's spread to 3.20 % and I_C3's to 2.95 %, still short of the 2.5 % at which the swing row's 1.2 V lies three sigma under its 1.30 V target. The level calculation, run on a copy of the schematic with the same rppd tails drawn as wider units (RE1 two of 50 um, RE3 one of 10 um), moves the IBIAS target at the fast corner to 1.115 mA, within 0.4 % of the 1.111 mA that ufp_bias delivers there (``case:ibias_tc``). They also take the room that the cold, low-supply end does not have. QT1 and QT3 fall to 0.168 and 0.165 V there, where they saturate. The hot end improves, with Q2 at 0.368 V, and is still under the floor. The circuit is therefore left as it is, and the statics rows and ``case:op_grid`` are pending rows with their figures. A fix must take the tails' references off a single npn13G2 (for example a servo of each tail's emitter voltage to IBIAS or IAUX across a resistor of the same type, through a MOS pair whose offset falls with its area), must keep the main tail from following QT1's heating, and must find room under the tails at -40 C and 3.0 V.

The schematic in the benches
----------------------------

The prbs bench (``benches/prbs.py``) runs the slice fed by the schematic of ufp_bias, with RREF at 9.1 kohm (doc/ufp_bias.rst). The figures of this document that name earlier runs were made with ideal VCC2, IBIAS and IAUX sources at the targets of each corner. The inputs carry 127 bits of PRBS7 (x^7 + x^6 + 1, seed 0x7F) at 10 Gb/s with 20 ps linear edges at the CML levels, and OUT is loaded with 50 ohm to iovdd, the 150 fF of the pad and 97 fF for the junctions of the ESD pair that the kit's diode models hide. The time step is at most 1 ps. Each corner is run at codes 0, 4 and 7. ``ufpadskew/sim/vce.py`` reads every npn13G2 of the netlist, with its collector, base, emitter and thermal node, and reports:

- vce_max_v, the greatest V_CE of any of them over the whole run, plus the step study's difference (below); vce_max_raw_v is the figure without it,
- share_q1_pct and share_q2_pct, the difference of a device's V_CE between the settled off and on states over the difference of the settled OUT levels, where settled means at 90 % of the third of three equal bits,
- swing_v, that difference of OUT,
- vce_on_min_v, the least V_CE at a settled instant of a device whose V_BE is within three thermal voltages of its greatest settled V_BE,
- thermal_rise_k, the greatest value of any thermal node,
- supply_ma and dip_e1_v, the mean iovdd current and the greatest dip of E1 under its settled level, which no row holds.

At the fast corner at codes 0 and 7 it prints every device's peak with its margin to 1.6 V.

Figures of the schematic items, from ``signoff run signoff/pad.toml`` on the tree of commit ddc6bad, in its run of ``.ci/run`` on a clean clone:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - typ, codes 0 / 4 / 7
     - slow, codes 0 / 4 / 7
     - fast, codes 0 / 4 / 7
   * - vce_max_v (V)
     - at most 1.6
     - 1.5300 / 1.4556 / 1.4516
     - 1.4632 / 1.3920 / 1.3694
     - 1.5505 / 1.4931 / 1.4916
   * - share_q1_pct (%)
     - 40 to 60
     - 48.6 / 48.7 / 48.5
     - 48.9 / 48.9 / 48.6
     - 48.9 / 48.9 / 48.8
   * - share_q2_pct (%)
     - 40 to 60
     - 50.8 / 50.7 / 51.0
     - 50.6 / 50.6 / 50.9
     - 50.4 / 50.4 / 50.5
   * - swing_v (V)
     - at least 1.2
     - 1.2994 / 1.3000 / 1.2998
     - 1.3033 / 1.2996 / 1.2986
     - 1.2938 / 1.2939 / 1.2941
   * - vce_on_min_v (V)
     - at least 0.4
     - 0.6055 / 0.6064 / 0.6048
     - 0.4754 / 0.4819 / 0.4881
     - 0.6772 / 0.6772 / 0.6772
   * - thermal_rise_k (K)
     - at most 25
     - 16.1 (Q1N)
     - 13.2 (QR1)
     - 18.8 (Q1N)
   * - supply_ma (mA)
     -
     - 65.0
     - 60.5
     - 70.6
   * - dip_e1_v (V)
     -
     - 0.127 / 0.125 / 0.124
     - 0.097 / 0.095 / 0.094
     - 0.147 / 0.145 / 0.145

The greatest V_CE is Q2's at its turn-on after the first run of seven ones at code 0, where node B falls before OUT. At the fast corner the peaks at code 0 and at code 7, with the step study's 1.4 mV, are:

.. list-table::
   :header-rows: 1

   * - Device
     - code 0 (V)
     - margin (V)
     - code 7 (V)
     - margin (V)
   * - Q2
     - 1.5491
     - 0.0495
     - 1.4865
     - 0.1121
   * - Q1
     - 1.5083
     - 0.0903
     - 1.4901
     - 0.1084
   * - Q1N
     - 1.4772
     - 0.1214
     - 1.4833
     - 0.1152
   * - Q3
     - 1.4135
     - 0.1851
     - 1.3931
     - 0.2055
   * - Q2N
     - 1.3890
     - 0.2096
     - 1.3925
     - 0.2060
   * - Q3N
     - 1.3850
     - 0.2136
     - 1.3861
     - 0.2124
   * - F2, F2N
     - 1.3037, 1.2927
     - 0.2949
     - 1.2976, 1.2935
     - 0.3010
   * - F1, F1N
     - 1.2705, 1.2701
     - 0.3281
     - 1.2696, 1.2703
     - 0.3283
   * - QR1, QR3
     - 1.0200, 0.9669
     - 0.5786
     - 1.0177, 0.9669
     - 0.5808
   * - D2, D2N, D3, DR1, DR3, QT1, QT3
     - 0.94 at most
     - 0.66
     - 0.93 at most
     - 0.67

The cascode bench runs ufp_cascode the same way at code 4 with VB at B_on. Its upper device takes 85.5 % (typ), 78.5 % (slow) and 89.1 % (fast) of the swing against the row's 60 %, and its V_CE, which no row limits because this cell exists to show it, reaches 1.895, 1.773 and 1.971 V.

Time step
---------

``make vce-step`` runs the prbs bench at every corner and code at 1 ps, runs the case with the greatest V_CE again at 0.25 ps, and stores the difference, floored at zero, with the digest of the netlist in ``benches/vce_step.toml``. The prbs bench adds it to vce_max_v and refuses a study made on another netlist. On the schematic the greatest case is the fast corner at code 0, 1.5491 V at 1 ps and 1.5505 V at 0.25 ps, so 1.4 mV is added. The study on the klayout-pex netlist comes with the drawn slice.

Margins for the drawn slice
---------------------------

The schematic has no wiring, and its bank at node B reads 150 fF at code 0 where the extracted bank reads 177 to 208 fF at typ (doc/ufp_capbank3.rst), so the extracted slice will move these figures. What it has left on the schematic is 50 mV of V_CE (Q2 at the fast corner, code 0), 75 mV over the 0.4 V floor (Q1 at the slow corner, code 0), 94 mV of swing over 1.2 V, 8.4 points of share on each side of the 40 to 60 % band, and 6.2 K of thermal rise. More capacitance at B slows B's fall at Q2's turn-on, which lowers the code 0 peak, while more capacitance at OUT and M raises it.

The slice stays under the limit with IBIAS and IAUX absent, late or low together (greatest static V_CE 1.38 V at the fast corner with both at 1 %, tests/test_slice.py). IAUX ahead of IBIAS and VCC2 far under its target are the bias cell's to prevent (doc/central_set.rst, Bias sequencing, ``case:bias_sequence``).
