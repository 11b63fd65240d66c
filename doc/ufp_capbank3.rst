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

At that width an off unit keeps about 0.32 of its drawn value. The LSB is the largest that fits the band with its two larger units, 67.5 fF drawn, and its on-off difference at node B is about 43.6 fF at the typical corner. With R_h near 50 ohm, one code step moves R_h C_h by about 2.2 ps.

Bench
-----

The bank bench (benches/bank.sp) runs on the netlist that the sign-off extracts. It holds B at 2.4 V, makes one AC run at 5 GHz, and prints the capacitance at node B for every code, the time constant R_on C with every switch on, the LSB's on-off difference and the least code step. The LSB's on-off difference is taken as a seventh of the bank's range, so that a dead or misplaced LSB cannot lower its own bar. bank_monotonic is 1 when every code step is at least half of it.

The figures below, and those of the ring bench further down, are from ``signoff run signoff/pad.toml`` on the tree of commit 72a7690 (verdict SIGNOFF OPEN, every failing item on the pending list).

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

The test tests/test_bank_hand.py computes the capacitance at node B from the drawn MIM boxes of the built layout, the kit's capacitance per area and perimeter, and for each off unit the series residual with its switch's drain. The drain capacitance is taken at zero bias from the drawn drain columns and the kit's sg13_hv nmos model card at the typical corner: junction area (cjorbot), isolation edge (cjorsti), gate edge (cjorgat) and the gate overlap (the oxide permittivity times lov over toxovo). The test compares code 4 with the bench at the typical corner and requires 10 %. The bench figures in the table are those of the run named above.

.. list-table::
   :header-rows: 1

   * - Code
     - Hand (fF)
     - Bench (fF)
     - Difference
   * - 0
     - 148.4
     - 177.4
     - -16.4 %
   * - 4
     - 333.9
     - 353.3
     - -5.5 %
   * - 7
     - 472.4
     - 482.7
     - -2.1 %

The hand calculation leaves out the wiring at node B and at the bottom plates, about 20 to 30 fF in the extraction, which is why code 0 lies furthest off. Code 4 is the code compared, because there the largest unit is on and the two smaller ones are off, so a doubled capacitance per area or swapped bits b0 and b2 move the hand figure by more than 10 %. The test shows both. The same test checks the bench's R_on C at the typical corner against R_on W from benches/switch_ron.sp over the drawn switch width, within 10 %.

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
