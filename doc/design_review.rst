Design review
=============

The plan of the central set was reviewed twice before its cells were drawn. Every finding of the first review changed the plan, and the cases of the second review are rules of the cells not drawn yet. Each finding is listed below with its fix and with the test, bench row or run that covers it.

A cover marked with a step of the order of work (architecture document, section Order of work) is not built yet. Until it is, the pending row named beside it stands for it in the ``pad`` configuration. Step 1 is built: the rule table with its test against the kit's technology parameter file, the kit reader, the device drawers, ufp_capbank3 with its LEF, the bank bench and the two bank faults. Of step 2, the level calculation, the schematics of ufp_doubler and ufp_cascode, the PRBS7 source, the V_CE report, the prbs and cascode benches on the schematics and the step study on the schematic are built (doc/levels.rst).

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
     - The rows vcc2_error, ibias_error and ibias_mismatch on the drawn ufp_bias (doc/ufp_bias.rst). Prbs with ufp_bias, step 3, ``pad:spec:swing`` and ``pad:spec:vce_on_min``.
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
     - The collector of Q3's partner returns to VCC2 through a replica of R_h, so the R_h pair draws a constant current from VCC2, which needs only a DC regulator and local decoupling.
     - ufp_bias and its row vcc2_error (doc/ufp_bias.rst). Prbs with ufp_bias at every corner, step 3, ``pad:spec:vce_max``.

The review found these parts of the plan sound: the 80 by 180 um slot holds about 226 emitters with the back termination and the switches, the output path closes at 2 mA/um on Metal2, a 1 ps step resolves the skew to 0.12 ps, the b0 and b2 swap breaks monotonic skew, the share of Q2 stays near 50 % at every corner, and the pad site matches the kit's LEF.

Second review
-------------

The second review (issue 4) gave six cases from reading the plan. Each case was checked against the plan by arithmetic on the plan's figures and the kit's model cards, and each holds. Its rule is in the Central set design rules, in the section named below. Cases 2 and 6 are built in ufp_bias, and the others wait for their parts.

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
     - built in ufp_bias
     - IBIAS is the sum of two equal halves from one reference voltage, one across a resistor of the termination's type and one across an off-chip resistor at the new port RREF (section Bias reference).
     - the rows ``ibias_error`` and ``ibias_mismatch``, and the IBIAS hand check of tests/test_bias.py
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
     - built in ufp_bias
     - A signed IBIAS error is printed for a row of the project's own configuration, with mean - 3 sigma and mean + 3 sigma both within -3 % to +3 % (section IBIAS spread over mismatch).
     - the row ``ibias_signed_spread`` of ``signoff/pad.toml``, and the fault ``ibias_sign_lost``

Review of the revised level calculation
---------------------------------------

The plan's level section was revised after a schematic run made apart from the project found node M floating while Q1 is off, and one reviewer who had no part in it worked the revision with small decks on the kit's models (ideal drives and tails, no extraction). Its four findings and the cover of each in the project follow. The figures in the failing case are the review's own. The covering figures come from ``make levels`` and from ``signoff run signoff/pad.toml`` on the tree named in doc/levels.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - high
     - With M floating, Q2's V_BE,off followed how long Q1 had been off, and Q2 peaked at 1.68 V (slow) to 1.86 V (fast), with Q2's partner over 1.6 V at typ and fast.
     - A 2.6 kohm rppd bleed from M to E1 and another from M_N to E1 carry 0.39 to 0.57 mA. The level calculation takes Q2's off V_BE at that current.
     - The fault ``bleed_removed`` takes both bleeds out of the schematic and is caught by ``spec:vce_max/schematic`` (1.806 V at fast). The share rows pass on the schematic at every corner and code.
   * - 15
     - high
     - E1 and E3 dip at the input crossing while M and B hold, so a static off-state V_CE of 1.5 V peaked at 1.69 to 1.74 V.
     - Static off-state targets of 1.35 V (1.40 V for Q2 and its partner), and the calculation adds the crossing dip of E1 (0.14 to 0.17 V) and E3 (0.16 to 0.17 V) to every off-state V_CE of a device whose emitter is on that node before it compares with the 1.6 V limit.
     - Tests of the device table with the dip and with a static V_CE just past its target. The prbs bench prints each device's peak at the fast corner at codes 0 and 7, and the E1 dip that it measures (0.13 to 0.15 V).
   * - 16
     - high
     - Q3's off V_CE is VCC2 less E3, so a bias cell 30 mV high put a device at 1.593 V over the limit.
     - Q3 and its partner are taken with VCC2 30 mV over its target (the vcc2_error row). E3 comes from one follower from iovdd (1.81 V at fast, 1.48 V at slow).
     - A test of the device table at every corner of the committed targets. The prbs bench feeds the slice from ufp_bias.
   * - 17
     - high
     - A bleed mirrored from the tail's base line would see up to 2.00 V with Q1 off.
     - The bleed is a resistor returned to E1, so it has no V_CE limit. The table lists the bleed current of each corner.
     - The level table. The prbs bench reads V_CE of every npn13G2 of the schematic.
   * - 18
     - high
     - With both tails from one IBIAS, no single ratio r held the floor of Q1 and Q2 at both slow and fast for a 1.6 V swing.
     - The auxiliary tail has its own reference IAUX. Its target keeps I_C3 R_h at half the swing less Q2's V_BE step over its bleed current (0.441, 0.498 and 0.536 V at slow, typ and fast, r from 0.339 to 0.412). The swing is 1.30 V at every corner, and the 1.6 V stretch row is given up.
     - The floors of Q1 and Q2 in the level table at every corner (0.488 V static at slow) and vce_on_min/schematic (0.477 V at slow). ufp_bias makes IAUX (doc/ufp_bias.rst).


Review of the slice's schematic
-------------------------------

Before the benches were final, one reviewer who had no part in the design was given the specification, the plan's level section, the level table and the schematic of ufp_doubler. It worked the worst corner of each device with small decks on the kit's models (ideal bias sources, the schematic netlist) and reported four faults, all with a bias input absent, late or off its target. In normal operation with ideal bias sources it found none: the greatest PRBS7 peak was 1.530 V at the fast corner at code 0, the partners stayed under 1.35 V statically, the ESD pair was never forward biased, and a 100 ns and a 1 us ramp of every supply together settled to the DC levels. The fixes changed the schematic, after which the level table and the benches were run again. The figures of the failing cases are the review's own, on the schematic as it was given.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 19
     - high
     - With IBIAS absent or late the main tail carried no current, E1 rose towards M through the bleeds, and the tail's V_CE was 2.78 V at fast (1.63 V still at 1 % of IBIAS).
     - A 1.3 kohm rppd from E1 to iovss holds E1 near half of M without tail current. The level calculation takes its current.
     - tests/test_slice.py holds every V_CE 0.1 V under the limit at every corner and state with IBIAS and IAUX absent, at 1 % and at 30 %, and with IAUX absent or at 30 % beside a full IBIAS.
   * - 20
     - high
     - With IAUX absent or low, the drop across the 110 ohm resistor in the auxiliary tail's collector (about 0.6 V at fast) was gone, and that tail's V_CE reached 2.40 V at fast.
     - A diode-connected npn13G2 in series takes the resistor's place, and a 5 kohm rppd across the tail keeps a current in it without IAUX.
     - The same test.
   * - 21
     - high
     - IAUX ahead of IBIAS: Q3 held B at its on level while the weak tail left OUT near VCC, and Q2 reached 1.89 V at fast during a late-IBIAS start-up (static, over 1.6 V under about 26 % of IBIAS).
     - IAUX has its own reference, so the slice cannot hold this alone. ufp_bias holds IAUX at most at its target share of IBIAS at every instant (doc/central_set.rst, Bias sequencing).
     - A listed miss of tests/test_slice.py (IAUX full, IBIAS at 10 %) and ``case:bias_sequence``, step 2.
   * - 22
     - medium
     - VCC2 0.30 V under its target put the off device of each stack at 1.62 V at fast, and VCC2 at 0 V at 3.1 V.
     - ufp_bias holds VCC2 within 0.25 V of its target whenever iovdd is up.
     - A listed miss of tests/test_slice.py (VCC2 0.35 V low) and ``case:bias_sequence``, step 2.

Two more observations of the review changed the design without being counted as faults. The level calculation took the bias cell's 30 mV VCC2 tolerance on Q3 alone, while the off-state V_CE of Q1, Q2 and both partners moves with VCC2 as well (Q1 peaked at 1.547 V with VCC2 30 mV high). It now takes the tolerance on all six, which put Q1 and Q1N over their 1.35 V target at fast, so M_off was moved 20 mV under the middle and R_h raised from 100 to 120 ohm to lower Q2's turn-on peak at code 0. And the kit's dantenna and dpantenna models hide their junction capacitance behind a series resistance fitted for reverse DC, so the pair loaded OUT with 7 to 8 fF in simulation against the 90 to 104 fF of its junctions. The prbs and cascode benches now add 97 fF at OUT (doc/central_set.rst, Protection at the pad).

The review did not work the typical corner in PRBS7, codes 1 to 6, mismatch, an extracted netlist or the real ufp_bias.

Review of the bias cell's schematic
-----------------------------------

Before ufp_bias was drawn, one reviewer who had no part in the design was given the specification, the plan, the level table, the schematic of ufp_bias as first written and the slice's schematic. It worked the three corners with its own decks on the kit's models, with the slice's schematic on the bias cell's outputs, and stopped at five faults. Each was fixed in the schematic where the cause allowed, and the schematic was drawn after the fixes. The figures of the failing cases are the review's own, on the first schematic. The covering figures come from ``make bias-study`` (``benches/bias_study.toml``) and from the bias bench of ``signoff run signoff/pad.toml``, both on the schematic and layout named in doc/ufp_bias.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 23
     - high
     - VCC2 lagged iovdd by 0.68 to 0.78 V during a 1 us supply ramp, and the slice's Q2 reached 1.96 V (typ), 1.81 V (slow) and 2.11 V (fast). The regulator's amplifier ran from a tail of 1.3 uA at slow.
     - The amplifiers other than the core's take their tail from the core's PTAT current (about 20 uA), and the pass device is three times wider. The lag that remains comes from the core's start-up overshoot, which pulls the drop reference of VCC2 down. ufp_bias holds the slice under 1.6 V for iovdd ramps of 10 us and longer, which is the condition of use.
     - ``benches/bias_study.toml``: the slice peaks at 1.998 V (typ) and 2.280 V (fast) after a 1 us ramp, 1.594 and 1.606 V after 3 us, and 1.370 and 1.531 V after 10 us. A listed miss, ``case:supply_ramp``.
   * - 24
     - high
     - The core loop had 19 to 37 degrees of phase margin, and the IBIAS loop 23 to 54 degrees with 20 pF at RREF.
     - The core amplifier's compensation is 2.05 pF of cap_cmim with a 2 kohm rppd in series, and the IBIAS and IAUX amplifiers' is 1.54 pF with the same resistor. The regulator's is 2.05 pF.
     - ``benches/bias_study.toml``: 70 to 72 degrees (core), 74 to 78 (IBIAS, 2 pF at RREF), 63 to 67 (IBIAS, 20 pF), 78 to 82 (IAUX) and 70 to 73 (VCC2) at the three corners.
   * - 25
     - medium
     - IAUX led IBIAS in every start-up, by up to 2.7 times its target share of IBIAS at slow, and reached 52 % of its target while IBIAS was under 30 % of its own.
     - Not fixed. A limit at a fixed share of IBIAS cannot follow the share, which runs from 0.55 at slow to 0.84 at fast.
     - ``benches/bias_study.toml``: 1.45 to 1.76 times the share at typ and fast. A listed miss, ``case:bias_sequence``.
   * - 26
     - medium
     - At slow the IBIAS amplifier's tail and load, its follower, the regulator amplifier's input device and the pass device were in or near triode. The regulator's gain fell to 22 dB, and VCC2 left its 30 mV band at 3.45 mA of load.
     - Wider amplifier tails and loads, a follower five times wider, the IBIAS mirror at 1 um length, and a pass device of 600 um.
     - The bias bench: vcc2_error_mv and the regulator's 73 dB of loop gain at slow in ``benches/bias_study.toml``.
   * - 27
     - high
     - IBIAS over mismatch, and VCC2: IBIAS was 1.7 % high at slow and 1.4 % at fast before mismatch, and VCC2's 3 sigma spread reached 30 to 35 mV, mostly from the small devices of the drop reference.
     - The core's HBTs are 16 and 32 separate instances, because the kit's mismatch model varies each instance's area alone, and the drop reference's devices are four times larger. IBIAS is centred at typ, where the mismatch rows are taken, so that slow and fast keep 1.2 to 1.4 points of the 3 % row.
     - The bias bench's 30 samples at typ (rows ``ibias_mismatch`` and ``ibias_signed_spread``) and ibias_error_pct at every corner.

The review found these parts sound: the outputs at the slice's port voltages at slow, the common-mode range of the core and IAUX amplifiers, the IAUX and VCC2 loops, VCC2 through PRBS7 with the slice attached (within 20 mV of its DC level), and the V_CE of the bias cell's own HBTs (at most 0.82 V, all diode-connected). It did not run mismatch in start-up or stability, RREF open or off its value, noise or supply rejection, or the extracted netlist.

Review of the level calculation, the template and ufp_bias
----------------------------------------------------------

The third review ran the slice and ufp_bias as a new user would, off the locked corners, and read the level calculation and the rule table against the kit's documents. Its findings changed the benches, the schematic and the rule table. The failing cases are the review's own. The covering figures come from ``make op-grid`` and ``make currents`` on the tree of commit 44f2659 (doc/levels.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 28
     - high
     - The prbs bench's deck (the slice fed by ufp_bias, code 0) found no operating point at the typical process at 105 C and 125 C, or at the fast process with iovdd at 3.6 V and 125 C, in ``op``, in a DC sweep of iovdd and in a transient with ``uic``. It converged with self-heating off in every HBT, and the bias bench ran its load's HBTs with self-heating off for the same reason.
     - Every bench deck of the slice and of ufp_bias gives each HBT's thermal node a nodeset at zero rise, and the bias bench's load keeps its self-heating. The operating point grid and the prbs and cascode benches try a point that still finds none again from nodesets of the same point at 25 C.
     - ``make op-grid``: 108 of 108 points converge with self-heating on, one of them from the start at 25 C, and none holds a static V_CE over 1.6 V (``benches/op_grid.toml``, tests/test_opgrid.py). The bias bench ran at the three locked corners with the load's self-heating on.
   * - 29
     - high
     - The widths of R_h, the termination, the bleeds and the tail degeneration were not held to a current density. Once the process specification's limits were in the rule table, the follower loads carried 2.1 to 3.2 times IMRPPD and every rsil unit was 1 to 23 % over JMAXCNT at the fast corner.
     - The rule table holds the limits of sections 2.8 and 2.15 of the process specification. The follower loads are 3.2 and 5 um wide and the rsil units 2 um, each at its former resistance. The specification gives no derating above 105 C, so the check at 125 C plus the thermal rise is open (``case:em_derating``).
     - ``make currents`` in ``make test``: every resistor at least 1.5 times under its limit. tests/test_rules.py holds every limit against the text of the specification, and tests/test_currents.py a current just past each limit.
   * - 30
     - low
     - ``LU.a`` cited a section of the layout rules that had been inferred, because the document could not be read at the time.
     - The layout rules were read with pdftotext. LU.a is stated in section 7.2.2 with 20 um, as cited, and every other entry of the rule table matches its section and value.
     - tests/test_rules.py holds the form of every citation.

Findings of drawing the slice
-----------------------------

These were found while ufp_doubler and ufp_cascode were drawn and extracted, not by a reviewer. Each changed the schematic, the benches or the bias cell.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 31
     - high
     - The slice's devices as sized did not fit its 80 by 180 um frame. Their bodies alone came to about 14,000 um2 of the frame's 14,400, before wiring, and a row of 80 um holds at most 30 emitters of the npn13G2 template, so no group of fifty emitters could meet the next on one band.
     - The termination, the dummy load and R_h were narrowed to a current-density margin of 1.5 or more at their former resistance, the rsil units shortened to 3.31 um, the stack's HBTs made Nx=5 m=10 and the collector diodes Nx=5 (doc/levels.rst, Resistor currents). The stack abuts rows of five devices so that the tail current runs straight up it, and TopMetal1 joins what meets in more than one place (doc/ufp_doubler.rst).
     - The sign-off's drc, lvs and pex items of ufp_doubler, ufp_cascode and ufp_doubler_ring2, and the height and width rows. The generator stops with an error when the stack reaches the bank.
   * - 32
     - medium
     - The new degeneration and devices moved the level calculation's IBIAS target by +0.72 % at typ, +1.16 % at slow and -0.37 % at fast, and the bias bench's 3 sigma spread of IBIAS at typ reached -3.31 %, past the -3 % of ibias_signed_spread.
     - ufp_bias's IBIAS mirror was widened by 0.56 %, which centres IBIAS at typ and keeps fast under 3 %.
     - The bias bench's rows ibias_error, ibias_mismatch and ibias_signed_spread in the sign-off: 2.70 % at fast, 2.28 % and -2.78 % in the ``.ci/run`` of commit 9e85c96. The fast corner's IBIAS is 2.7 % over its target, past the 2 % at which tests/test_opgrid.py holds it, a listed miss (``case:ibias_tc``).
   * - 33
     - medium
     - The cascode bench found no operating point on the klayout-pex netlist of ufp_cascode. The extracted cell holds rail pieces that reach their supply only through the ring's other cells (the vdd and vss layers that do not overlap, and TopMetal2), which float there and make the matrix singular. The doubler's run got through only on ngspice's transient operating point.
     - The slice benches add 1 Tohm from every node to ground (``.options rshunt``), and the generator stitches the layers of each rail where they overlap.
     - The cascode and prbs benches at every corner in the sign-off, which ran on the klayout-pex netlists at every corner in the ``.ci/run`` of commit 9e85c96.
   * - 34
     - low
     - The router's 0.38 um wires are wider than the 0.30 um at which M1.e starts, and the kit's DRC found five places where a routed wire ran more than 1 um beside a wide shape at Mn.b.
     - The slice's router keeps M1.e and Mn.e. The router of every cell keeps M1.e since finding 50.
     - The sign-off's drc items of the slices, and ``make wide-space`` (finding 50).

Review of the code sweep
------------------------

Findings 35 and 41 were found while the codes bench was first run. The others were found by two helpers that had no part in writing the sweep and the pole model: one wrote the tests of the measurements from synthetic waveforms, and one worked the cases of a dead LSB, swapped bits, a stretched edge against a dipped one and a prediction outside the range through the code of commit e8fc0ec, with ngspice runs on Magic's netlist of the slice. The second reviewer found the stretched and dipped edges and the predictions outside the range handled as the central set design rules state. A stretched edge scores zero up to an offset of about 24 ps between its halves, and a dipped edge over 0.02 never wins against one that scores zero.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 35
     - high
     - The section V model drives node B through R_h alone. In the drawn slice Q2's base-emitter capacitance, 304 fF and half of C_x, ties B to M, so B's crossing moves 0.56 ps a code, about an eighth of R_h times the bank's step, and the skew from M to B rises by 0.27 to 0.38 ps a code against the model's step of 4.58 ps. The model's delay of 23.2 ps lies below the bank (code -5), and no C_h from the bank left out to 600 fF added makes a dip in the output edge, whose 20-80 % time shortens with every step of C_h, so the kink-free choice goes to code 7.
     - None to the rows, the bank or the slice. ``make code-study`` records the runs, and the document of ufp_doubler (Code sweep) gives what they show.
     - The codes bench's rows code_match, code_interior and skew_monotonic, missed and listed (``pad:spec:code_match``, ``pad:spec:code_interior``, ``pad:spec:skew_monotonic``).
   * - 36
     - medium
     - With b0's gates cut the sweep gives code 1 equal to code 0, 3 to 2, 5 to 4 and 7 to 6, and with b0 and b2 swapped the skew falls at codes 2 and 4. skew_monotonic reads 0 in both, as it does on the good slice, so neither fault can turn the row. The sign-off also hands the codes bench no netlist of a layout that fails lvs.
     - None possible while the row is missed. The two fault entries stay in the configuration.
     - ``pad:faults:b0_gate_cut_codes`` and ``pad:faults:b0_b2_swapped_codes``. lvs and bank_monotonic catch both faults in every run, and tests/test_edges.py holds skew_monotonic to a dead LSB and to swapped bits.
   * - 37
     - medium
     - The predicted step, a seventh of the range, was said to be out of a dead LSB's reach. A dead LSB makes code 7 equal code 6, so the step falls by a seventh (half of it from 2.292 to 1.974 ps). The same holds for bank_monotonic's LSB.
     - The model's and the bank row's texts say that the step falls by a seventh at most and never to zero.
     - tests/test_pole.py holds the step of a dead LSB at six sevenths and that of swapped bits unchanged.
   * - 38
     - medium
     - The model's AC run held a net that it did not know at node B's level, so a cut b0 gate put its switch on at every code, while the sweep's rshunt leaves the same gate at 0 V and the switch off.
     - A net of MOS gates alone is held at ground in the model's runs.
     - tests/test_pole.py, a cut gate held at ground.
   * - 39
     - medium
     - C_h left out the devices' capacitance at node B, Q2's base to collector and Q3's collector, about 72 fF. The model's R_h C_h was 21 to 45 % under that of node B driven in the whole slice at its operating point (466 fF at code 0).
     - The model adds the devices' capacitance at node B from the operating point, which moves the prediction from code -3 to code -5. What remains is Q2's base-emitter capacitance, which the model counts in C_x.
     - pole_hand_match, whose hand figure holds the same devices' capacitance.
   * - 40
     - low
     - The check that the measurement tells a dip from noise read the input at node A, an ideal ramp that scores zero whatever the noise. With 1.3 mV of noise added to OUT the check passed while OUT scored 0.082.
     - The check reads Q3's base, the input's edge through the follower F1, a simulated edge with no dip (at most 0.0006 in the runs of ``make code-study``).
     - The codes bench stops with an error above 0.02.
   * - 41
     - low
     - The sweep runs the sign-off's netlist, which leaves out the MOS fringe, and the model takes the bank with it (ufp_capbank3, The model's fringe), 177 against 208 fF at code 0, or 0.8 of a code step.
     - None. The document of ufp_doubler states it.
     - ``netlist:mos_fringe``.
   * - 42
     - low
     - The 20 % and 80 % crossings of a node that falls while the state rises were looked for in the wrong order. Limits were compared without room, so 0.07 - 0.05 did not tie at 0.02. The skew of a code weighed the pattern's seven rising edges over its six falling ones. A run cut short after its last edge was measured. A prediction half a step above code 7 went up while every other tie went down.
     - Each is mended. Limits are compared with a relative room of 1e-9, the skew is the mean of the rising and the falling means, a run must reach its pattern's end, and every tie goes to the lower code.
     - tests/test_edges.py, tests/test_codes_measure.py and tests/test_pole.py.
   * - 43
     - low
     - The threshold of 0.02 lies above a clean edge's figure only for bounded point errors. With Gaussian errors of 1e-4 of the swing a clean tanh edge scores over 0.02 in 16 % of seeds (at most 0.040).
     - None. Every output edge of the sweep scored 0.0000, so ngspice's own noise lies far under it.
     - The check of finding 40.

The slice over mismatch and off the locked corners
--------------------------------------------------

Findings 44 and 45 were found by trying the sign-off's mismatch draw on the slice as a user would (``signoff sim`` of the prbs bench with 15 and 10 samples at the fast and typical corners on the tree of commit 4090652) and by PRBS7 runs at 125 C with iovdd at 3.6 V. Findings 46 and 47 were found while their cause was looked for, with ``make spread-study``, the statics bench and the floor that the operating point grid now reports, and finding 48 by the prbs bench's own run over mismatch with the seed 2112 (doc/levels.rst, Mismatch).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 44
     - high
     - Over mismatch the swing fell under 1.2 V in 4 of 15 samples at fast (down to 1.066 V) and in 5 of 10 at typ, a share reached 69.9 / 30.2 %, and the floor fell to 0.28 V. The main tail's current spreads by 11.4 % (one sigma) and I_C3's by 11.0 % on the schematic, while IBIAS spreads by 1 %. The kit's npn13G2 draws 10 % of its emitter area for each instance, and each tail's reference is a single device (QR1, Nx=1, and QR3) over 17 and 12 mV of degeneration.
     - Not fixed. The extraction writes each drawn HBT apart (finding 46). No degeneration of the present tails meets both this case and finding 47: rppd tails of 1 um take the main tail to 3.2 % and put the tails at 0.165 to 0.168 V at -40 C and 3.0 V. The tails' references must leave the single npn13G2.
     - The statics rows at 30 samples, ``pad:spec:statics_swing``, ``pad:spec:statics_share_q1`` and ``pad:spec:statics_share_q2`` and ``pad:spec:statics_floor``; statics_vce_max passes. ``make spread-study`` gives each device's part. ``make statics-check`` holds the statics bench to a switched run of the same sample.
   * - 45
     - high
     - At 125 C with iovdd at 3.6 V Q2's on-state V_CE fell to 0.338 to 0.344 V (typical process) and 0.283 to 0.287 V (fast process) in PRBS7 on the klayout-pex netlist. The grid reported only the greatest static V_CE, so it passed these points. The iovdd current rises by 11 to 16 % from 3.0 to 3.6 V, mostly because QT1 heats with its V_CE against its reference QR1 over 17 mV of degeneration, and the wider swing takes OUT_low down towards M_on.
     - Not fixed. The grid gives the least V_CE of a conducting HBT at every point, and every point under 0.4 V is listed. A larger degeneration lessens the rise (Q2 at 0.368 V at the fast process, 125 C and 3.6 V with rppd tails of 1 um) but takes the room of finding 47.
     - ``case:op_grid``, which tests/test_opgrid.py holds to name every miss of ``benches/op_grid.toml``.
   * - 46
     - medium
     - The klayout-pex netlist merged the ten drawn devices of each stack HBT into one line of m=10, and the kit's model gave the ten one sample, so the sign-off's mismatch runs overstated QT1's part of the main tail's spread by about three times.
     - Each npn13G2 keeps a line of its own, and other devices in parallel are still merged. A run of the prbs bench takes about a quarter longer.
     - tests/test_kpex.py: a merge of parallel resistors beside two HBTs that stay apart, and the built netlist's 64 HBTs of one device each.
   * - 47
     - high
     - At -40 C and 0 C with iovdd at 3.0 V the auxiliary tail QT3 sits at 0.269 to 0.388 V and QT1 at about 0.32 V, under the 0.4 V floor, because E1 and E3 lie three V_BE under the input's high level. The locked corners pair 3.0 V with 125 C only.
     - Not fixed. Any degeneration added to the tails comes off this room.
     - ``case:op_grid``.
   * - 48
     - medium
     - Over mismatch at the fast corner, sample 21120005 of the prbs bench found no operating point at the start of its transient, from the thermal nodesets or from the operating point at 25 C, where ngspice gave up on ufp_bias's core device XQ1_0, and sample 21120008 did not finish within the bench's 10 minutes. Run alone, its code 0 took 20 min with 746 warnings that the voltage across XRZ of ufp_bias's IAUX amplifier XA3 passed the rppd model's vmax. 13 of 15 samples were measured.
     - Not fixed. The two samples are named with their seeds, so that the cause can be looked for on them.
     - ``case:prbs_mismatch``.
   * - 49
     - high
     - No supply path was stated. With 1 nH on each of iovdd and iovss and no decoupling, the rails bounce with the data and Q2 passes 1.6 V at fast (ufp_doubler document, Limits of use).
     - The slice's document states 0.5 nH and 100 pF.
     - rails_vce_max.

Wide-line spaces
----------------

Finding 50 came from a measurement of M1.e outside the sign-off on commit ece01ff, which reported 51 places in ufp_bias.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 50
     - high
     - ufp_bias kept 0.18 to 0.21 um beside Metal1 lines wider than 0.30 um over runs of 1.17 to 2.74 um, where M1.e asks 0.22 um. The 48 collector-base straps of its npn13G2 stood at M1.b from the emitters' Metal1, and three routed wires stood beside XMO's Metal1 or beside each other on neighbouring tracks. The kit's deck misses a gap between two lines that are both wide, so the sign-off's drc passed the cell.
     - The straps keep M1.e from the emitters. The router keeps M1.e on Metal1, because its 0.38 um pad is wider than M1.e's 0.30 um, and Mn.b on Metal2 to Metal4, where the pad is narrower than Mn.e's 0.39 um, so its track is 0.60 um. ``make wide-space`` measures M1.e, M1.f, Mn.e and Mn.f on every cell without the shielding.
     - ``make wide-space`` in ``make test``, the faults strap_at_m1b and router_metal1_narrow, tests/test_widespace.py and tests/test_router.py.
