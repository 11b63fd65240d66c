Central set design rules
========================

The output slice ufp_doubler drives its bond pad directly, and the bias cell ufp_bias sets the current that gives the slice its swing. The rules below fix what these two cells contain and how their benches reduce a run to a figure. They hold in addition to the architecture, and they are written ahead of the layout because each of them moves the floorplan, a port or a printed figure.

Protection at the pad
---------------------

No kit I/O cell stands between the slice and its pad, so the slice carries its own ESD diodes. A dantenna diode from iovss to OUT (cathode at OUT) and a dpantenna diode from OUT to iovdd (anode at OUT) are placed in ufp_doubler. Each has two fingers of 27.78 by 1.26 um, the size of the diodes in the kit's own pad cells (sg13g2_DCNDiode and sg13g2_DCPDiode of the kit's I/O library). A positive discharge into OUT is carried by the upper diode to iovdd, so the ring must hold the kit's iovdd pad cell, whose supply clamp carries it on to iovss. Without the diodes the back termination is the only intended path, and a 500 V human-body discharge with iovdd grounded drives about 0.32 A through it, which puts about 16 V across Q1 and Q2.

Every other port of the central set that reaches a bond pad carries the same pair, placed in the cell that owns the port. The diodes are part of the schematic as well as the layout, so LVS holds them. By the junction capacitance of the kit's diode models the pair adds about 90 fF at OUT low and 104 fF at OUT high, a change of about 13 fF over the swing. The 150 fF of the output fixture remains the pad and wiring alone.

The kit's dantenna and dpantenna models are fitted for reverse DC and put a series resistance of 2.2e5 and 1.7e5 ohm over the area in um2 in front of the junction, about 3 kohm for this pair. At 5 GHz that resistance hides the junction, and the pair loads OUT with only 7 to 8 fF in simulation. The prbs and cascode benches therefore add a linear 97 fF from OUT to ground beside the diodes, the middle of the pair's junction capacitance over the swing.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Reaches a pad
     - Protection
   * - ufp_doubler
     - OUT
     - yes
     - diode pair
   * - ufp_doubler
     - A, A_N
     - no, driven by ufp_predriver
     - none
   * - ufp_doubler
     - B2 B1 B0
     - no, set inside the ring
     - none
   * - ufp_doubler
     - VCC2, IBIAS
     - no, from ufp_bias
     - none
   * - ufp_bias
     - RREF
     - yes, off-chip resistor
     - diode pair
   * - ufp_bias
     - VCC2, IBIAS
     - no
     - none

Bias reference
--------------

The slice drives its on-chip 50 ohm back termination in parallel with the fixed 50 ohm load off chip. The tail current that holds the swing therefore follows 1/R_T + 1/(50 ohm), where R_T is the termination at the corner's resistor model and temperature. A reference that follows R_T alone cannot give this. With such a reference, a shift of R_T by more than about 6 % uses up the 3 % tolerance of IBIAS, and the kit's rppd corners with their temperature coefficient move R_T by about -11 % at the fast corner and +12 % at the slow corner.

IBIAS is therefore the sum of two currents that are equal at the typical corner. Both are made from the same reference voltage. One flows through an on-chip resistor of the termination's type, and the other through an off-chip resistor at port RREF, whose value is the off-chip load scaled by the same ratio as the on-chip resistor. The sum then follows the load exactly, and the ratio of the two halves is set by the resistors alone. The tolerance of the off-chip resistor lies outside the benches and reaches IBIAS at half weight. The bias bench and every bench that instantiates ufp_bias hold RREF at its nominal value.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Level
   * - ufp_bias
     - RREF
     - analog
     - off-chip resistor to ground, the off-chip load scaled by the mirror ratio of the on-chip half

Bias sequencing
---------------

The slice holds its stacks under the V_CE limit only while its three bias inputs keep their proportions. Two cases are the bias cell's to prevent, because the slice alone cannot. With IAUX present and IBIAS under about 30 % of its target, Q3 holds node B at its on level while the weak tail leaves OUT near VCC, and Q2 reaches 1.86 V at the fast corner (1.78 V at 10 % of IBIAS). With VCC2 0.30 V under its target, the off device of each stack reaches 1.62 V. ufp_bias therefore must hold IAUX at most at its target share of IBIAS at every instant, start-up included, and hold VCC2 within 0.25 V of its target whenever iovdd is up. ``make bias-study`` runs cold starts of ufp_bias with the slice attached at the typical and fast corners. The drawn ufp_bias meets the VCC2 rule once a ramp of 10 us or longer ends, but not the IAUX rule, which is the listed miss ``case:bias_sequence``. Ramps of 1 and 3 us take the slice over the V_CE limit (``case:supply_ramp``), so iovdd must ramp over 10 us or longer.

The slice itself stays under the limit when IBIAS and IAUX are absent, late or low together. A 1.3 kohm resistor from E1 to iovss holds E1 near half of M while the main tail has no current, and a diode-connected npn13G2 in series with the auxiliary tail with a 5 kohm resistor across that tail does the same for Q3's tail. With both currents absent or at 1 % of their targets the greatest static V_CE is 1.38 V at the fast corner.

V_CE and the time step
----------------------

The worst V_CE of a doubler run still moves by 7 to 16 mV for each halving of the time step below 2 ps. The step study is therefore run where the margin is least, at the corner and bank code with the highest vce_max_v of the prbs bench, once at 1 ps and once at 0.25 ps on the same netlist and pattern. Its difference, the 0.25 ps figure less the 1 ps figure and never less than zero, is added to prbs.vce_max_v at every corner and code and to codes.vce_max_v before they are printed, so the locked 1.6 V rows include it. Both benches also print the raw figure (vce_max_raw_v) and the added difference (vce_step_added_v).

The study is repeated whenever the extracted netlist of the slice changes, and its result is stored with the netlist it ran on. A missing or stale study stops the prbs and codes post scripts with an error, and no V_CE figure is printed.

Code error
----------

codes.code_error is the magnitude of the kink-free code found by the sweep less the predicted code, so the locked row with its maximum of 0 fails on an error in either direction. The prediction is taken before clamping to the code range, which makes a target beyond the bank an error and never a match at code 7. The bench prints kink_free_code and predicted_code beside it.

The test of the figure holds the two codes unequal in both orders (found 2 and predicted 5, then found 5 and predicted 2, each giving 3), equal (giving 0), and with a prediction outside the range.

Kink-free code
--------------

A small timing error between the main and auxiliary paths stretches the output edge without a dip, so several codes can score zero and the least kink figure alone does not pick one. For two half-edges of 20 ps, an offset of up to about seven code steps of 3.4 ps leaves no dip at all. The kink-free code is chosen as follows:

1. Kink figures within 0.02 of the least figure of the sweep count as equal, and a figure of 0.02 or less counts as zero.
2. Among the codes that tie, the kink-free code is the one with the shortest 20-80 % output edge at the typical corner.
3. Edge times within 0.12 ps, the resolution of a crossing at a 1 ps step, count as equal. A tie that remains goes to the middle code of those tied, and to the lower of the two middle codes for an even count.

The predicted code never enters this choice. The bench prints the kink figure and the 20-80 % time of every code, and the kink figure of the input's edge at Q3's base, after the follower F1, from the same run. That edge has no dip, so a figure above 0.02 there means that the measurement cannot tell a dip from noise, and the bench stops with an error. The source at node A is not used for this, because an ideal ramp scores zero whatever the noise. The threshold of 0.02 lies above the largest figure (0.017) that a clean 20 ps edge scores when it is sampled at 0.3 to 1 ps with point errors of 1e-4 of the swing.

The tests of the choice hold a tie of zero figures with the shortest edge first at a low code and then at a high code, figures that differ by less than 0.02 with the least figure away from the shortest edge, a figure just over the threshold, equal edge times over an odd and an even number of codes, a changed prediction that leaves the choice unchanged, and a missing code, which is an error.

IBIAS spread over mismatch
--------------------------

The ibias_error figure of the bias bench is a magnitude. Over mismatch a magnitude folds the negative errors onto the positive ones, and its standard deviation is only 0.60 of the true one, so its mean plus 3 sigma passes a centred IBIAS whose true 3 sigma is 3.3 %. The bias bench therefore also prints bias.ibias_signed_error_pct, which is IBIAS less the level calculation's tail reference, over that reference, in percent and with its sign. A row of the project's own configuration holds it over the 30 mismatch samples at the typical corner. The 3sigma statistic checks both mean - 3 sigma and mean + 3 sigma against the limits. The locked ibias_mismatch row stays as it is.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limits
     - Samples
     - Statistic
   * - ibias_signed_spread
     - bias.ibias_signed_error_pct
     - -3 % to +3 %
     - 30, typical corner
     - 3sigma

The test of the post script gives errors of both signs and checks that the printed figure keeps its sign.

Pending rows
------------

Each rule stands as a row of the pending list of the ``pad`` configuration until its part and its test exist, or while its part misses it. The step is that of the order of work in the architecture document.

.. list-table::
   :header-rows: 1

   * - Rule
     - Pending row
     - Step
   * - Protection at the pad
     - ``case:esd_out``
     - 3 for OUT; RREF's pair is drawn in ufp_bias
   * - Bias reference
     - none; built in ufp_bias (doc/ufp_bias.rst)
     - 2
   * - V_CE and the time step
     - none; built in the prbs and codes benches
     - 3 and 4
   * - Code error
     - none; built in ``ufpadskew/sim/edges.py``, and the row's miss is ``pad:spec:code_match``
     - 4
   * - Kink-free code
     - none; built in ``ufpadskew/sim/edges.py``, and the row's miss is ``pad:spec:code_interior``
     - 4
   * - IBIAS spread over mismatch
     - none; the row ``ibias_signed_spread`` of ``signoff/pad.toml``
     - 2
   * - Bias sequencing
     - ``case:bias_sequence``, and ``case:supply_ramp`` for iovdd ramps under 10 us
     - 2, not met
