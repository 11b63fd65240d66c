Design review
=============

The plan of the central set was reviewed twice before its cells were drawn. Every finding of the first review changed the plan, and the cases of the second review are rules of the cells not drawn yet. Each finding is listed below with its fix and with the test, bench row or run that covers it.

A cover marked with a step of the order of work (architecture document, section Order of work) is not built yet. Until it is, the pending row named beside it stands for it in the ``pad`` configuration. Step 1 is the present one. It holds the rule table with its test against the kit's technology parameter file, the kit reader, the device drawers, ufp_capbank3 with its LEF, the bank bench and the two bank faults.

First review
------------

The first review covered ordinary operation at the typical corner, the limits, errors and mode changes, and the budgets. Its figures are the review's own and are not sign-off results. Finding 13 was found while the plan was being corrected and has not been through a review.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Q3's base at the level of input A (1.70 V high at typ) put E3 near 0 V after a follower, so Q3 off saw 2.08 V with R_h of 50 ohm and VCC2 at 2.70 V. The follower had been taken to shift up, and it shifts down.
     - The input is a differential CML pair referenced to iovdd. The auxiliary path has one follower drop fewer than the main path, which places E3 between B_off - 1.6 V and B_on - 0.4 V and Q3's base near 2.2 to 2.6 V. The AUX port is removed.
     - E3 and Q3 in both states in the level calculation, step 2, ``levels:calculator``. Prbs vce_max_v at every corner, step 3, ``pad:spec:vce_max``.
   * - 2
     - high
     - A single-ended switch about VREF moved E1 by 0.14 to 0.18 V between states. With one E1 in the level formulas Q1 took 59.7 % (typ) and 64.9 % (slow) of the swing, and its partner, collector at iovdd, saw 2.7 V at 68 mA.
     - Both switches are differential, and E1 is taken in each state with A_off = (VCC + E1_off) / 2. Both partners are listed and return to iovdd through a resistor or a stacked device. With E1 per state the review gives 55.0/54.3 % (typ) and 58.2/55.2 % (slow).
     - Tests of the level calculation against the review's figures, step 2, ``levels:calculator``. Prbs share rows, step 3, ``pad:spec:share_q1`` and ``pad:spec:share_q2``.
   * - 3
     - high
     - Every off-state V_CE rises with VCC and with cold, yet the fast corner (3.6 V, -40 C, bcs) was a stretch corner. Statically Q1 off reached 1.565 V and Q3 off 1.75 V with B_off at 2.87 V, so sign-off at typ and slow alone would have passed.
     - The fast corner binds every row. The level calculation sizes the off state at the fast corner and the on state at the slow corner together. The BVCEO minimum of 1.4 V is a stretch row.
     - The three locked corners, which bind every row of ``pad``. Step 2, ``levels:calculator``. Prbs at the fast corner, step 3, ``pad:spec:vce_max``.
   * - 4
     - high
     - The pole model counted only the drawn MIM of the units switched on. An off sg13_hv switch still leaves about 32 % of its unit (R_on C_off near 0.96 ps at any size), and node B has 107 to 151 fF of its own, so the model (6.8 + 5k ps) and the circuit (18.0 + 3.4k ps) chose codes two apart.
     - C_h of each code is taken from an AC run of the extracted bank at node B at the pole frequency, with the node B parasitics from the same run. The LSB is chosen with the off-state residual included.
     - In part now. ufp_capbank3 has switches sized for R_on times the unit near 2 ps and its LSB chosen with the residual included. The bank bench gives the capacitance at node B for codes 0 to 7 (AC at 5 GHz, B at 2.4 V) and bank_monotonic, and a test computes codes 0 and 4 from the drawn MIM area, the residual and the extracted wiring. The sign-off's netlist leaves out the MOS model's outer fringe, so C_h for the pole model comes from the fringe bench (``make fringe``), whose code 0 is 17 % higher, ``netlist:mos_fringe``. The code_error row of the codes bench is step 4, ``pad:spec:code_match``.
   * - 5
     - medium
     - The 1.6 V row applied to the cascode bench, but that cell exceeds it by design (Q2 off 1.89 V with its base at 2.10 V, top share 82 to 87 % at any bias). Sign-off would fail on every run, or the cascode would be weakened to pass.
     - The V_CE row binds the doubler benches only, at every corner and bank code. The cascode bench prints V_CE with no limit and states the reason.
     - The locked vce_max row names ufp_doubler. Cascode top share, step 3, ``pad:spec:cascode_top_share`` and ``cell:ufp_cascode``.
   * - 6
     - medium
     - With a Liberty arc for each code, the A to OUT delay of the slice moved 0.75 ps from C_h of 0 to 1.2 pF, inside the 2 ps tolerance, so a Liberty with b0 and b2 swapped would pass. The free AUX input was held static in the arc checks, and Q2 saturated at a V_CE of 0.14 V.
     - The slice has one A to OUT arc, at the slowest code, with ``legal = "A ^ A_N"``. The skew of each code is reported by the codes bench and the datasheet. The STA view of a capacitor-code delay is ufp_progdelay4, whose stage is loaded by switched capacitors, with one arc per code.
     - Codes bench skew, step 4, ``pad:spec:skew_monotonic``. Liberty of the slice, step 5, ``cell:ufp_doubler``. Arcs of ufp_progdelay4, step 6, ``cell:ufp_progdelay4``.
   * - 7
     - medium
     - The former kink figure, the largest slope drop between 20 and 80 %, scored a clean single-pole edge 51 %, a real dip 58 % and a stretched edge 22 %, so the least figure chose the stretched edge.
     - The figure is the largest recovered dip. At each instant it is the smaller of the peak slopes before and after, less the slope there, over the peak slope. Clean and stretched edges score zero.
     - Unit tests of the edge measurements on synthetic edges in both orders, step 4, ``pad:spec:code_interior``. Ties at zero are case 5 of the second review.
   * - 8
     - medium
     - At the slow corner the swing row (1.167 V at -10 % on IBIAS) and the 0.4 V floor (0.356 V at +10 %) leave about 3 % on IBIAS, and rsil at res_wcs took Q1 to 0.29 V, while the slice was to be signed off with ideal bias sources.
     - IBIAS is referenced to the termination's resistor type, resistor corners enter the level calculation, the bias tolerance is 3 %, and the prbs bench instantiates ufp_bias. Case 2 of the second review changes the reference again.
     - Bias rows, step 2, ``pad:spec:vcc2_error``, ``pad:spec:ibias_error``, ``pad:spec:ibias_mismatch`` and ``cell:ufp_bias``. Prbs with ufp_bias, step 3, ``pad:spec:swing`` and ``pad:spec:vce_on_min``.
   * - 9
     - medium
     - A cut gate floats to 0 V in ngspice, so a cut b0 gives skew(2k+1) = skew(2k), which a non-decreasing test accepts. A target beyond the bank drove the sweep and the prediction both to code 7, which counted as a match.
     - Skew is monotonic when every code step rises by at least half the least predicted step. The kink-free code must be interior and the unclamped prediction inside the range, or the row is a listed miss. The planted cut is on b0, the smallest unit.
     - Now, the b0 gate cut and the b0/b2 swap planted in the generator fail lvs and the bank_monotonic row of the bank bench. The codes bench part is step 4, ``pad:spec:skew_monotonic`` and ``pad:spec:code_interior``.
   * - 10
     - medium
     - No time step was set. The worst V_CE moved 7 to 16 mV for each halving below 2 ps, and at 0.5 ps the sign-off grew to about 40 min against a 25 min share.
     - The step is at most 1 ps, and a step study at 0.25 ps is kept. The codes sweep runs at typ with a 32-bit pattern, the two extractions are compared at one point, and CI prints the time of each stage.
     - CI stage times, now. Step study, step 3, ``study:vce_step``, with its margin from case 3 of the second review. Extraction comparison, step 3, ``pad:spec:extraction_agreement``.
   * - 11
     - medium
     - With the kit's rth a Q3-like device rose 18.5 K and the slice about 11 K more, so junctions reached 145 to 155 C at the slow corner, past the model's range and the temperature of the current density figures.
     - The prbs bench prints the thermal rise of every HBT against a 25 K row. Wires are sized from current density derated for 125 C plus the rise.
     - Prbs thermal rise, step 3, ``pad:spec:thermal_rise``.
   * - 12
     - medium
     - At 1.5 mA an emitter, fT at the slow corner is 167 GHz at a V_CE of 0.4 V and 86 GHz at 0.3 V. Sizing with V_BE at 0.85 V against a real 0.93 V left Q1 at 0.30 V, and no bench printed the least on-state V_CE.
     - Q1 and Q2 are sized near 1.1 mA an emitter at the slow corner, about 60 emitters each. The prbs bench prints vce_on_min_v against the 0.4 V floor.
     - Level calculation and HBT template, step 2, ``levels:calculator`` and ``template:npn13G2``. Prbs floor, step 3, ``pad:spec:vce_on_min``.
   * - 13
     - high
     - Over the longest PRBS7 run of equal bits (seven, 700 ps at 10 Gb/s) Q3 draws its 14 mA from VCC2, which pulls 20 pF of on-chip decoupling down by about 0.49 V.
     - The collector of Q3's partner returns to VCC2 through a replica of R_h, so VCC2 carries a constant current and needs only a DC regulator and local decoupling.
     - Bias cell, step 2, ``cell:ufp_bias`` and ``pad:spec:vcc2_error``. Prbs with ufp_bias at every corner, step 3, ``pad:spec:vce_max``.

The review found these parts of the plan sound: the 80 by 180 um slot holds about 226 emitters with the back termination and the switches, the output path closes at 2 mA/um on Metal2, a 1 ps step resolves the skew to 0.12 ps, the b0 and b2 swap breaks monotonic skew, the share of Q2 stays near 50 % at every corner, and the pad site matches the kit's LEF.

Second review
-------------

The second review (issue 4) gave six cases from reading the plan. Each case was checked against the plan by arithmetic on the plan's figures and the kit's model cards, and each holds. None of the parts concerned is built yet, so every case is entered as not built yet. Its rule is in the Central set design rules, in the section named below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - Case
     - Failing case
     - Status
     - Rule taken
     - Pending row
   * - 1
     - OUT reaches the bond pad with no ESD device. A 500 V human-body discharge into OUT with iovdd grounded drives about 0.32 A through the 50 ohm back termination, about 16 V across Q1 and Q2, and no sign-off row sees it. Protection added after layout would move the floorplan, the OUT capacitance, the edges and the chosen code.
     - not built yet
     - A diode pair from OUT to iovdd and iovss, and on every port that reaches a pad, in schematic and layout, so that every bench includes about 90 to 104 fF more at OUT (section Protection at the pad).
     - ``case:esd_out``, ``cell:ufp_doubler``
   * - 2
     - The load is the on-chip termination in parallel with a fixed 50 ohm off chip, so an IBIAS that follows the on-chip resistor alone does not hold the swing. A 10 % resistor shift moves the swing by -4.8 % or +5.3 %, beyond the 3 % tolerance, and the kit's rppd corners with temperature move the resistor by about -11 % and +12 %.
     - not built yet
     - IBIAS is the sum of two equal halves from one reference voltage, one across a resistor of the termination's type and one across an off-chip resistor at the new port RREF (section Bias reference).
     - ``case:ibias_two_currents``, ``cell:ufp_bias``
   * - 3
     - At about 15 mV for each halving of the step, a prbs figure of 1.59 V at 1 ps is about 1.62 V at 0.25 ps, yet the row compares the 1 ps figure with 1.6 V. The study ran at typ, not where V_CE is highest.
     - not built yet
     - The study runs at the corner and code with the highest V_CE, and its difference is added to prbs.vce_max_v and codes.vce_max_v before they are printed (section V_CE and the time step).
     - ``case:vce_step_margin``, ``study:vce_step``
   * - 4
     - code_error was the found code less the predicted one, under a maximum of 0 and no minimum. A sweep finding code 2 against a prediction of 5 prints -3, which the row's definition does not bound, so a model three codes wrong can be taken as a match.
     - not built yet
     - code_error is the magnitude of the difference, with the prediction taken before clamping, and is tested with the codes unequal in both orders (section Code error).
     - ``case:code_error_magnitude``, ``pad:spec:code_match``
   * - 5
     - Clean and stretched edges both score zero kink, so several codes can tie at the least figure, and the pick then follows the order of the search, the prediction or numerical noise. For two half-edges of 20 ps, offsets of up to about seven code steps leave no dip.
     - not built yet
     - Figures within 0.02 of the least count as equal, and the tie goes to the shortest 20-80 % output edge, never to the prediction, with a tie test (section Kink-free code).
     - ``case:kink_ties``, ``pad:spec:code_interior``
   * - 6
     - The mismatch row takes mean plus 3 sigma of the magnitude of the IBIAS error, whose spread is 0.60 of the true one. A centred IBIAS with a true 3 sigma of 3.3 % scores 2.87 %, and in 4000 seeded draws of 30 samples it passed that row 66 % of the time against 17 % for a signed row.
     - not built yet
     - A signed IBIAS error is printed for a row of the project's own configuration, with mean - 3 sigma and mean + 3 sigma both within -3 % to +3 % (section IBIAS spread over mismatch).
     - ``case:ibias_signed_spread``, ``pad:spec:ibias_mismatch``
