ufp_capbank3
============

ufp_capbank3 is the capacitor C_h at node B of the output slice. Three binary-weighted cap_cmim units hang from node B, and each unit's bottom plate is switched to iovss by an sg13_hv nmos whose gate is a code bit. The code is static and driven at VCC.

The cell is a strip of the slice's width (80 um, the kit's I/O cell width) and 16.925 um high. Metal5 and TopMetal1 are free of ring rails only between the rails, so the MIM units sit in a band that matches the widest such gap, y 119 to 126 um between the iovdd and iovss rails of the kit's I/O LEF. The generator reads the gap from the LEF at run time. The switches lie below the band and use Activ, GatPoly, Metal1 and Metal2 only, so the slice's rails on Metal3 and above can pass over them. Metal3 and Metal4 are used inside the band alone.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Level
   * - B
     - inout
     - Metal2
     - node B of the slice, the top plates of all three units
   * - B2 B1 B0
     - input
     - Metal2
     - switch gates, static at VCC for on and iovss for off
   * - iovss
     - inout
     - Metal2
     - switch sources and the substrate tie along the bottom edge

Units
-----

.. list-table::
   :header-rows: 1

   * - Bit
     - MIM (um)
     - Drawn C (fF)
     - Switch W (um)
     - Fingers
   * - B2
     - 38.625 x 4.6
     - 270.0
     - 286.74
     - 36 x 7.965
   * - B1
     - 19.285 x 4.6
     - 135.0
     - 143.37
     - 18 x 7.965
   * - B0
     - 9.615 x 4.6
     - 67.5
     - 71.685
     - 9 x 7.965

Every switch has L = 0.45 um. The drawn capacitance is the kit's cap_cmim value, 1.5 fF/um2 of area and 0.04 fF/um of perimeter.

Sizing
------

A switch that is on adds R_on in series with its unit, and a switch that is off leaves its unit in series with the switch's drain capacitance. Both grow in opposite directions with the switch width, so each switch is made just wide enough that R_on times its unit is 2 ps at the slow corner, a tenth of the 25 ps R_h C_h that the bank serves. The on-resistance of one sg13_hv nmos times its width is 2124 ohm um at the slow corner and 1386 ohm um at the typical corner (benches/switch_ron.sp, gate at the corner's VCC), which gives 1.06 um of switch width for each femtofarad of drawn unit. The slow corner's capacitance lies 10 % above the drawn value, so the bench shows 2.2 ps there. The finger width is set so that nine fingers meet this for the LSB, and the other units take 18 and 36 fingers.

At that width an off unit keeps about 0.39 of its drawn value with the model's outer fringe, and 0.32 without it (section The model's fringe). The LSB is the largest that fits the band with its two larger units, 67.5 fF drawn, and its on-off difference at node B is about 39.2 fF at the typical corner. With R_h near 50 ohm, one code step moves R_h C_h by about 2.0 ps.

Bench
-----

The bank bench (benches/bank.sp) runs on the netlist that the sign-off extracts. It holds B at 2.4 V, makes one AC run at 5 GHz, and prints the capacitance at node B for every code, the time constant R_on C with every switch on, the LSB's on-off difference and the least code step. The LSB's on-off difference is taken as a seventh of the bank's range, so that a dead or misplaced LSB lowers its own bar by a seventh at most and never to zero. bank_monotonic is 1 when every code step is at least half of it.

The figures below are from ``signoff run signoff/pad.toml`` in the run of ``.ci/run`` on a clean clone of commit a370e40 (verdict SIGNOFF OPEN, every failing item on the pending list). They are taken on the sign-off's netlist, which leaves out the model's outer fringe, so code 0 and the steps are not the physical figures. Those are given in the next section. The ring figures further down are from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (fF)
     - Code 7 (fF)
     - LSB step (fF)
     - Least step (fF)
     - R_on C (ps)
     - bank_monotonic
   * - typ_1p20V_3p30V_25C
     - 177.4
     - 482.7
     - 43.6
     - 42.3
     - 1.31
     - 1
   * - slow_1p08V_3p00V_125C
     - 187.3
     - 525.7
     - 48.3
     - 46.9
     - 2.21
     - 1
   * - fast_1p32V_3p60V_m40C
     - 169.2
     - 437.1
     - 38.3
     - 37.1
     - 0.86
     - 1

The project rows of the ``pad`` configuration hold bank_monotonic at 1 and R_on C at 2.5 ps or less at every corner.

The model's fringe
------------------

The netlist that the sign-off simulates gives every MOS ``pre_layout=0``. In the sg13_hv nmos model card this sets the outer fringe capacitance cfrw to zero and cuts the gate overlap length lov by 10 nm, on the understanding that the layout extractor supplies those capacitances. The extraction rules of the kit's Magic technology file define no capacitance between poly and diffusion. Their poly rules couple poly to the substrate and to the metals above, so Magic's netlist of the bank holds only wiring capacitors between drawn conductors (for example 7.7 fF between the B2 gate and bottom plate bot2, which includes the gate's sidewall to the drain's Metal1 strap), and those are the same with and without the flag. The fringe from each gate edge to its drain is therefore missing from the netlist that the sign-off simulates. With the switches off it loads the bottom plates, so it raises every code with a unit switched off and leaves code 7 alone.

The fringe bench (``make fringe``, ``ufpadskew/sim/fringe.py``) runs the bank bench on Magic's netlist with ``pre_layout=1`` on every MOS, with the kit's models of each locked corner, and holds the project rows bank_monotonic and bank_tau there. The figures below are from the run of ``.ci/run`` on a clean clone of commit a370e40. That run's sign-off figures are those of the table above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, pre_layout=0 (fF)
     - Code 0, pre_layout=1 (fF)
     - Code 7, pre_layout=0 (fF)
     - Code 7, pre_layout=1 (fF)
     - LSB step, pre_layout=1 (fF)
     - Least step, pre_layout=1 (fF)
     - R_on C, pre_layout=1 (ps)
   * - typ_1p20V_3p30V_25C
     - 177.4
     - 207.9
     - 482.7
     - 482.5
     - 39.2
     - 38.2
     - 1.31
   * - slow_1p08V_3p00V_125C
     - 187.3
     - 218.9
     - 525.7
     - 525.3
     - 43.8
     - 42.6
     - 2.20
   * - fast_1p32V_3p60V_m40C
     - 169.2
     - 198.0
     - 437.1
     - 437.0
     - 34.2
     - 33.3
     - 0.86

Code 0 rises by 17 % at every corner and the LSB step falls by 10 %. bank_monotonic is 1 and R_on C is at most 2.20 ps at every corner with the fringe kept, so both rows hold on either netlist.

The hand calculation (section Hand calculation) takes the fringe from the model card. A finger of the switch, as the extraction writes it (one device with ng = 1), gains 0.96 fF of outer fringe (cfrw of 0.12 fF for each um of finger width, over 7.965 um plus the model's dwq) and 0.37 fF of gate overlap when ``pre_layout=1``, 1.33 fF in all. ``benches/drain_fringe.sp`` simulates the same finger both ways and finds 1.30 fF, 2 % less (run at the typical corner through ``ufpadskew.sim.ngspice`` on the tree of commit 2328569). Over the 63 fingers the hand figure puts 84 fF more on the bottom plates and 30.4 fF more on node B at code 0, which is also the difference between the two benches.

The physical figure is the one with ``pre_layout=1``: 207.9 fF at code 0 at the typical corner. The outer fringe is a field between the gate's sidewall and the drain that every gate edge has in silicon, and nothing in the sign-off's netlist stands for it. Of the 30.4 fF at code 0 it accounts for 22.5 fF in the hand calculation. The other 7.9 fF comes from the 10 nm of overlap. Magic's netlist holds gate-to-drain wiring capacitors (13.6 fF at the three bottom plates), which include the gate's sidewall to the drain's Metal1 strap, so part of those 7.9 fF may be counted twice with ``pre_layout=1``. The physical code 0 therefore lies between about 200 fF and 207.9 fF at the typical corner, and the larger figure is taken. The pole model of the code sweep takes C_h for each code from the fringe bench, not from the sign-off's netlist.

The sign-off's omission is the row ``netlist:mos_fringe`` of ``signoff/pending``, whose reason starts with 'tool:'. Until it is mended the fringe bench stands in for the bank rows, and it runs in every ``make test``. klayout-pex writes no ``pre_layout`` flag and so keeps the fringe, but it was not run for this comparison and its rules were not read.

The model card divides cfrw by the finger count ng. A schematic device of 36 fingers in one instance therefore gains one finger's fringe, about a quarter of what 36 extracted fingers gain when the overlap is counted too (12.5 fF against 46.7 fF in the same run of ``benches/drain_fringe.sp``). The bank bench on the schematic reads 150.4 fF at code 0 at the typical corner (``signoff sim signoff/pad.toml bank --schematic`` on the tree of commit 2328569), because the schematic has neither the wiring nor the fringe of each finger. A bench that runs the slice on its schematic sees this lower C_h at node B.

Abutment and the ring rails
---------------------------

ufp_capbank3_ring2 holds two slice frames side by side, 160 by 180 um, with the kit's ring rails (iovdd, iovss, vdd, vss on Metal3 to TopMetal2 at the heights of the kit's I/O LEF) drawn across both. A bank sits in each frame with its band in the 119 to 126 um gap, and the second bank is mirrored, as a neighbouring slice of the ring may be. The two ground buses are joined across the seam because both tie the same substrate. The sign-off runs the kit's DRC and LVS on this array as on any cell, so the bank's margins to the rails and to its neighbour are checked there.

The ring bench (benches/ring.sp) holds every rail at its supply and prints the capacitance at node B of both banks at codes 0 and 7, and their greatest difference in percent. The project row bank_mirror_match holds that difference at 1 % or less. The rails add about 10 fF at code 0 and 6 fF at code 7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 in the ring (fF)
     - Code 7 in the ring (fF)
     - Mirror difference
   * - typ_1p20V_3p30V_25C
     - 187.6
     - 488.8
     - 0 %
   * - slow_1p08V_3p00V_125C
     - 197.7
     - 531.8
     - 0 %
   * - fast_1p32V_3p60V_m40C
     - 179.0
     - 443.3
     - 0 %

Hand calculation
----------------

The test tests/test_bank_hand.py computes the capacitance at node B from the drawn MIM boxes of the built layout, the kit's capacitance per area and perimeter, the wiring capacitors of Magic's netlist, and for each off unit the series residual with its switch's drain. The drain capacitance is taken at zero bias from the drawn drain columns and the kit's sg13_hv nmos model card at the typical corner: junction area (cjorbot), isolation edge (cjorsti), gate edge (cjorgat), the gate overlap (the oxide permittivity times lov over toxovo) and, with ``pre_layout=1``, the outer fringe (cfrw), with lov cut by 10 nm and no fringe when ``pre_layout=0``. The wiring capacitors are sorted by their nets. Those from node B to a bottom plate lie in parallel with that unit, those from a bottom plate to any other net add to its drain, those from node B to any other net add to node B, and those between two bottom plates are left out, because both plates follow node B. Every net but node B and the bottom plates is an AC ground in the bench.

The test compares codes 0 and 4 at the typical corner with the sign-off's bank bench (``pre_layout=0``) and with the fringe bench (``pre_layout=1``), and requires 5 %. The bench figures below are from the run of ``.ci/run`` on a clean clone of commit a370e40.

.. list-table::
   :header-rows: 1

   * - Code
     - Hand, pre_layout=0 (fF)
     - Bench, pre_layout=0 (fF)
     - Difference
     - Hand, pre_layout=1 (fF)
     - Bench, pre_layout=1 (fF)
     - Difference
   * - 0
     - 181.3
     - 177.4
     - +2.2 %
     - 211.7
     - 207.9
     - +1.8 %
   * - 4
     - 355.7
     - 353.3
     - +0.7 %
     - 368.5
     - 366.0
     - +0.7 %
   * - 7
     - 484.6
     - 482.7
     - +0.4 %
     - 484.6
     - 482.5
     - +0.4 %

The same test shows that each of these moves the hand figure more than 5 % from the bench: the fringe taken in the wrong sense at code 0 (the hand with ``pre_layout=1`` against the sign-off's bench is 19 % high, and the hand with ``pre_layout=0`` against the fringe bench 13 % low), a doubled or halved capacitance per area at codes 0 and 4, a doubled drain capacitance at code 0, and bits b0 and b2 swapped at code 4. It also checks the bench's R_on C at the typical corner on both netlists against R_on W from benches/switch_ron.sp over the drawn switch width within 10 %, the fringe of one finger against ``benches/drain_fringe.sp`` within 10 %, and each model value that the hand calculation uses against the kit's model card.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Fails
   * - gate of the b0 switch cut from B0
     - tests/faults/b0_gate_cut.patch
     - lvs, bank_monotonic
   * - bits b0 and b2 swapped at the switch gates
     - tests/faults/b0_b2_swapped.patch
     - lvs, bank_monotonic

The sign-off plants each patch in a copy of the project, rebuilds the layout there and requires each listed check to fail. With b0 cut, codes 2k and 2k + 1 give the same capacitance, so the first step is zero against a bar of about 19 fF. With b0 and b2 swapped, code 1 switches the largest unit and the step from code 1 to code 2 falls.
