Design review of r2r_dac8
=========================

The plan of r2r_dac8 was reviewed against the requirements and the locked specification in three separate
passes. One pass looked at ordinary operation, one at limits and mode changes, and one at the budgets. Each
pass worked concrete cases with the kit's models (ngspice runs and numpy nodal solves) when the plan was
written, and it reported only faults that it could show. The figures in Table 1 are the ones the review
computed at that time, and none comes from a run in this repository. Every fix is part of the design, and no
requirement was eased for it. The last column tells you which test guards a case when you change a part that
it touches. A covering test that is not built yet stays on the pending list (``signoff/pending``).

.. list-table:: Table 1. Cases of the design review
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 1
     - CI on a 2-core machine. The time table of the plan assumed 8 cores. The review computed about 61
       minutes on 2 cores for 42 runs per row of four benches, 280 mismatch runs and five fault copies, with
       a netlist of more than 1,000 transistors taking about 9 s per load and solve. A ``make`` that also
       built datasheet and mc400 would have run the sign-off twice.
     - high
     - The budget is set for 2 cores and measured on the first build. ``.ci/run`` builds the targets from
       sizing through views and signs off once. Each fault rebuilds only the cells that its patch touches,
       and transients end near 3 us. The switch sides are drawn as multi-finger devices, which keeps the
       extracted netlist at tens of transistors.
     - ``.ci/run`` is timed under ``taskset -c 0,1`` on a clean clone, and ``doc/ci.md`` keeps the
       measured table. Magic extracts one transistor per finger, so each device is drawn as a few wide
       fingers (Table 3). The extracted switch bank holds 246 transistors, drivers included, and
       ``make time-bank-op`` times one operating point of it against the schematic netlists in every CI
       run. ``doc/ci.md`` gives one run of each bench on one core. Until commit 3ce19cb each fault's
       build redid the whole sizing and drew every cell. Since then the sizing takes its unchanged
       ngspice runs from a store and make draws a cell only where its script or a subcell changed, and
       ``tests/test_incremental_build.py`` requires that a copy patched with msb_2r_missized draws only
       r2r_ladder8, r2r_dac8 and r2r_dac8_rc with no ngspice run, and that one patched with
       model_pole_halved rebuilds only the model.
   * - 2
     - End dummy count. With two dummies per end, the end_dummy_missing patch takes away the dummy at one
       end only. A unit-size dummy still ends that side, and a check that asks only for dummies at both ends
       would pass the fault.
     - high
     - The layout check reads the dummies-per-end count from ``build/sizing.json`` and requires exactly that
       many at each end. The patch removes the outermost dummy only.
     - Covered by ``lusgen.checks.layout``, whose pytest cases remove one of two dummies at each end in
       turn, and by the end_dummy_missing fault of the sign-off.
   * - 3
     - Inequality 16.22 (the Serbian textbook chapter on digital-to-analog and analog-to-digital conversion,
       section 16.1.3) taken with dr as the corner drift of a unit switch. The review found that a unit of
       nfet 1/0.5 and pfet 3/0.5 drifts by 1,974 ohm, while the inequality allows 272 to 335 ohm. The design
       it would reject has a switch-induced DNL of 0.003 LSB, and meeting the inequality would make the
       switches and drivers about seven times larger.
     - medium
     - The switch budget is the nodal solve with the resistance of each bit to VREFH and to VREFL at every
       grid point. The sizing report prints 16.22 per bit, with ``dr_i = abs(r_H - r_L)`` of that bit,
       beside the nodal figure.
     - Covered by ``doc/sizing.md``, written by ``lusgen/sizing/``. It prints 16.22 per bit beside the
       nodal figure at the tightest grid point, and the switch resistance is compared with an ngspice DC
       sweep in ``tests/test_sizing.py``.
   * - 4
     - Mismatch at tt, 27 C and 3.3 V with 0.23 % per unit (0.69 x 120 um). In 1,000 numpy samples the
       review found a 95th percentile of 0.50 LSB for the largest absolute DNL, and 5 % of the parts were
       above 0.5 LSB. The binding rows are simulated without mismatch and the monotonic row asks only for a
       DNL under 1 LSB, so the sign-off cannot see this.
     - medium
     - The unit is 1.41 x 245 um (0.12 % per unit), with R still near 57 kohm and the VREF current
       unchanged. The sizing target is a 99th percentile at or below 0.5 LSB. ``make mc400`` prints the
       share of samples above 0.5 LSB.
     - The first cut of ``lusgen.sizing`` runs a fixed-seed numpy Monte Carlo of 1,000 ladders against
       the 99th percentile target. The sign-off runs the linearity bench over 40 mismatch samples at each
       of the 7 corners. ``make mc400`` runs 400 mismatch samples of the linearity bench on the extracted
       block, outside CI, and ``doc/mc400.md`` gives the share above 0.5 LSB beside the numpy estimate.
   * - 5
     - VREF/3 check at 0.5 % tolerance. The review computed that an MSB leg 0.7 % long gives DNL(127) =
       -0.89 LSB with node A7 only 0.46 % below VREF/3. The planted msb_2r_missized netlist (0.40 % long,
       DNL of -0.51 LSB) sits 0.27 % low. Both pass the check.
     - medium
     - The tolerance is 0.01 % on the generated netlist, where the property is exact, and 0.05 % on the
       extracted ladder.
     - Covered by ``lusgen/checks/vref_third.py`` in the ladder part. Its pytest cases include a netlist
       copy with the MSB leg 0.40 % long, which must fail at bit 7, and a rung planted at 2R, which must fail as well.
   * - 6
     - The numpy recompute and the linearity bench both go through ``lusgen.linearity``. A factor of 2 in
       the minimax INL, or a worst code off by one, would be made the same way on both sides. The 0.03 LSB
       agreement would still hold and nothing would flag the error.
     - medium
     - The recompute has its own short figure code, written from equations 16.8 and 16.9 (section 16.1.1 of
       the same chapter). A hand-worked case is kept, in which an MSB leg 0.40 % long gives DNL(127) =
       -0.509 LSB. Worst codes are compared only where the worst value leads the next by more than 0.01 LSB.
     - ``tests/test_linearity.py`` holds the hand-worked MSB case and a bow-shaped transfer whose minimax
       figure is known by hand. The recompute check (``lusgen.checks.recompute``, ``make check-recompute``)
       has figure code of its own, and ``tests/test_recompute.py`` holds the same MSB case through its
       nodal solve, a 4-bit transfer worked by hand and the worst-code search in both orders. ``.ci/run``
       runs it after the sign-off on every grid point of the dnl and inl rows, the resistance view and the
       280 mismatch samples.
   * - 7
     - Gain error printed with its sign. With a balanced unit gate the review found -0.002 LSB at tt, 27 C
       and 3.0 V, and the sign reverses at fs, 125 C and 3.6 V. The sign-off does not accept a negative
       figure against a row that has only a maximum. The row would read unmet although the figure is 200
       times inside its limit.
     - medium
     - ``gain_error_lsb`` is the magnitude, and ``gain_error_signed_lsb`` carries the sign.
     - ``tests/test_linearity.py`` has a case with a negative gain error, and the linearity bench's post
       script (``lusgen.benches.linearity``) prints both figures at every point of the sign-off.

A second review read the plan and the specification without simulating anything. The case in Table 2 held
for the plan, and the design was changed to answer it.

.. list-table:: Table 2. Case of the second review
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 1
     - CI never runs the layout and recompute checks on the real design. CI runs the make targets from
       sizing through views, then pytest, then the sign-off, and check-layout is not among them. The
       recompute and the VREF/3 check of the extracted ladder need the extracted netlist, which the sign-off
       makes only after pytest has finished. A generator change that left the guard ring of the ladder open
       would pass DRC, LVS and every row, because other taps still tie the substrate to VSS. The layout
       check would see only the faulty copies.
     - high (a block could ship without a closed ring)
     - After the sign-off, ``.ci/run`` runs ``signoff extract`` and then the VREF/3 check on the extracted
       ladder, and CI fails when that check fails. The layout check must run in ``.ci/run`` on the unpatched
       GDS as well as on the faulty copies. The recompute check must run in ``.ci/run`` on the extracted
       netlist after the sign-off.
     - Covered by ``.ci/run``, which runs the layout check on the unpatched GDS of the ladder and the block
       before pytest, and the VREF/3 check and the recompute check on the extraction after the sign-off.

A third review read the change of the switch cells to wide fingers, with ngspice operating points of the
kit's devices at all 42 grid points and a numpy solve of the ladder. It found that the binary ratio after
the narrow-width effect of a wide finger is not a fault, and it found the three cases in Table 3. The
figures in the failing cases are the review's. The figures in the last column come from the runs of this
repository that the column names.

.. list-table:: Table 3. Cases of the review of the wide-finger switches
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 1
     - The bench budget is set by the number of runs, not by the transistor count. Four rows of 42 points
       and 280 mismatch runs are 448 runs, and loading the combined model library costs 4.0 to 4.4 s a run
       before any simulation. A deck without the kit's ``set ngbehavior=hsa`` took 70 s to expand the old
       extracted bank against 10 s with it.
     - high
     - Every deck that the project writes runs under the kit's ngspice setting, which ``lusgen.spice``
       writes into the ``.spiceinit`` of each run folder, and the sign-off configuration sets it in
       ``[spice] init``. The benches will step the codes with one DC sweep rather than 256 ``alter`` steps.
     - ``tests/test_spice.py`` checks the setting in the run folder. One operating point of the bank at
       code 128 at tt gave the same leg voltages to seven digits with and without the setting, on the
       schematic and on the extracted netlists (``doc/ci.md``). The bench times wait for the benches.
   * - 2
     - ``.option wnflag=1`` was set only in some decks. Without it the binned library stops on the widest
       switch as drawn ("could not find a valid modelname"), and the combined and binned libraries differ
       by 5.7 % on the same 97.28 um pfet.
     - medium
     - Every deck that the project writes sets ``.option wnflag=1``, and so does ``[spice] options`` of the
       sign-off. The sizing loads the combined library, whose continuous model files are the ones that the
       sign-off's bench runs load, and ``doc/sizing.md`` names it.
     - The sizing runs of ``python -m lusgen.sizing`` (``doc/sizing.md``) and the decks of the VREF/3,
       timing and bank checks, each of which carries the option.
   * - 3
     - The gate delay along a wide finger is in no netlist. The kit's model has rgatemod = 0 and Magic
       extracts a gate as one node. A 97.28 um pfet finger has about 9.4 kohm of poly and 185 fF of gate, a
       mean delay of about 145 ps when contacted at both ends, which the skew target and the
       break-before-make gap would never see.
     - medium
     - The finger width is capped where the mean distributed gate delay of one finger stays under 10 ps.
       The generator contacts a gate at one end, where that delay is R C / 3, so the cap is about half the
       review's figure for a gate contacted at both ends.
     - ``doc/sizing.md`` gives the hand calculation from the poly sheet resistance and the gate capacitance
       measured in ngspice (a cap of 13.5 um for both kinds), and ``tests/test_sizing.py`` checks every
       finger of the table against it and the measured capacitance against the oxide's.

A probe of the landed block found the case in Table 4. It was shown on a copy of the block and not by a
review of the plan.

.. list-table:: Table 4. Case found by a probe of the laid-out block
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 1
     - The ladder's guard ring joined to VSS only through the substrate. In a copy of the block with the
       ring's two metal joins to VSS left out, every check passed, LVS included, because Magic joins the
       p-tap ring to VSS through the substrate. A ring tied only through the substrate guards nothing.
     - high
     - The layout check follows the metal from every closed guard ring, through contacts and vias but never
       through poly or diffusion, to the pin of its supply in the top cell (VSS for a p-tap ring, VDD for
       an n-tap ring), and fails with "ring" in its message when the ring does not reach it.
     - The ring_unjoined fault of the sign-off, whose patch leaves the two joins out of the block, and the
       pytest cases of ``lusgen.checks.layout``.

A fourth review ran the landed views against cases that the project had not seen. It found the cases in
Table 5, which the project then reproduced in its own runs before each was mended.

.. list-table:: Table 5. Cases of the review of the landed views
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 16
     - The block generator was clean only at the unit of the day. With a res_high_po unit of 0.69 by 120 um,
       r2r_ladder8 stayed clean, but the assembled block failed met3.2 in 22 places near (83, 54.5) um and
       joined the legs of bits 4 and 6 in one net. The ladder, shorter than the switch column, was centred
       on it, so its ports came to the level of the switch cells. The metal 3 wire of the leg of bit 4,
       running out to its track, crossed the port wire of bit 6, whose track lies further in, and the wire
       of bit 5 came 0.16 um from the port wire of bit 7.
     - high
     - The generator picks the column height and the ladder's level together, trying the shortest column
       and the centred ladder first. It refuses any floorplan in which a leg's wire comes within the metal 3
       spacing and two via margins of the port wire of a leg on a track not beyond its own, or in which two
       legs on one track overlap. Size variants of the block, drawn by the same generator from
       ``lusgen/variants.toml``, are signed off as cells in DRC, LVS and extraction: a 0.69 um and a 2.85 um
       res_high_po unit, a res_xhigh_po unit, and a 6-bit and a 10-bit block.
     - The variants' drc, lvs and pex items in every sign-off. ``make check-variants`` in ``.ci/run`` (the
       layout check, now with a leg item that follows each ladder port through metal, and VREF/3 on each
       variant's netlist). ``tests/test_legs.py`` draws the 0.69 um variant with Magic and requires its
       legs apart, and the same variant with the ladder centred, as the case was found, must fail.
   * - 17
     - The LEF's supply pins could not be reached by a top-level power grid. VSS was a 1.6 by 2.0 um box
       of met4 at the bottom edge and VDD a 1.6 by 24.9 um strip of met5, beside obstructions on met1 to
       met5 over nearly the whole block, so a grid could drop no via onto either supply.
     - medium
     - VDD and VSS are metal 4 straps of 3.2 um from the bottom to the top edge, over the switch column's
       drivers, with metal 5 free above them and out to the left edge. They are the block's supply pins,
       and each bit's risers join them. VREFH and VREFL are exported over the whole length of their
       rails. The LEF drops Magic's obsolete NOWIREEXTENSIONATPIN statement.
     - ``tests/test_lef_place.py`` places the committed LEF as a fixed macro in a small die with the kit's
       technology LEF, builds a pdngen grid of met4 and met5 stripes, and routes the signal and reference
       pins with the global and the detailed router. It requires both supplies connected to the grid,
       every pin on its net and 0 violations, and it must fail on a copy whose VSS pin lies under the
       obstruction and on copies that drop a pin. The sign-off's lef and rebuilt checks hold the
       committed LEF to the layout.

The plan of the bipolar option r2r_dac8_bipolar was read by one reviewer with the requirements, the whole
plan and the sign-off's rules for rows. The reviewer reproduced the plan's offset table with a numpy nodal
solve, built a behavioural ngspice model of the loop, and took kit operating points of the planned op-amp
devices. Table 6 gives the cases, each with what covers it now. The op-amp opamp5v is built first, so a case
that needs the block waits for it and says so.

.. list-table:: Table 6. Cases of the review of the bipolar option
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 11
     - The offset budget was spent on the input pair alone. At 14 mV um, a pair of 200 um2 a device gives
       0.99 mV against a 1 mV row, and a 40-sample sigma over 1 mV came up in 44 % of simulated trials.
     - high
     - 0.8 mV of sigma for the input pair (at least 300 um2 a device) and at most 0.3 mV, referred to the
       input, for the load mirror.
     - The op-amp's hand sizing in ``lusgen/sizing/opamp.py`` prints the budget from the matching constant
       of pair_nfet5's 30-sample sigma. The 40-sample offset of opamp5v alone is a stretch row. The binding
       offset row, taken from the block's own samples, waits for r2r_dac8_bipolar.
   * - 12
     - The planted fault "C_f removed" could fail no binding row. Full-scale settling without C_f is 0.49 to
       1.05 us against 2 us, while the phase margin at code 0 falls to 33 to 58 degrees.
     - high
     - A binding overshoot row on the extracted block for the step from code 4 to code 0, at most 5 %, which
       the C_f fault must fail.
     - Waits for r2r_dac8_bipolar, whose overshoot row and C_f fault stand in ``signoff/pending``. For the
       op-amp alone, the fault that leaves out its Miller capacitor must fail the phase-margin row.
   * - 13
     - The dump current of the unused legs (0 to 39 uA with the code) flowed through a VCM pin, and an ideal
       vdd/2 in the benches hid it. A 100 ohm source gives 0.55 LSB of zero error at 3.6 V.
     - high
     - VCM is made inside the block from units of the resistor row and buffered by a second opamp5v, which
       sinks the dump current. The VCM pin is an output.
     - Waits for r2r_dac8_bipolar: its linearity and zero rows on the extracted block, with VCM from its own
       buffer.
   * - 14
     - CI could not hold the blocks the plan scheduled, about 63 minutes on 2 cores in all.
     - high
     - Each block has its own CI line. The bipolar block's is 8 minutes, its offset taken from the linearity
       samples and its gain and phase from one AC bench.
     - ``doc/ci.md``, measured on 2 cores with both configurations.
   * - 15
     - Minor cases. The zero error is signed, so a lone maximum would fail a sound design whose error is
       negative. G(D) peaks near 1.65/R (code 235), so the noise gain reaches about 3.2. A gain of 3,000
       with the output about VCM gives 0.036 LSB of INL and no zero error. A 0.5 um second stage gives 68.6
       to 69.4 dB at 125 C and 3.0 V. R_o without a switch adds 0.13 to 0.17 LSB of zero error.
     - low
     - The zero row holds the magnitude and the bench prints the signed value beside it. C_f is sized at the
       largest noise gain. The second stage is at least 1 um long. R_o gets an always-on gate of the MSB's
       size.
     - The second stage's length and the gain at 125 C and 3.0 V are in the op-amp's hand sizing, and the
       gain row holds at every corner. The rest waits for r2r_dac8_bipolar and its nodal recompute.

A fifth review ran the landed size variants, the LEF's supply straps and opamp5v against cases that the project
had not seen. Table 7 gives its case on the resistor array, which the project reproduced in its own runs before
mending it. Its cases 23 and 24 wait for the bipolar block and its views.

.. list-table:: Table 7. Case of the review of the landed size variants
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 22
     - The resistor array broke at the kit's narrowest and widest unit, which the kit's width list accepts.
       At 5.73 um (400 or 990 um long) r2r_ladder8, r2r_dac8 and r2r_dac8_rc failed met1.3a in 8 places at
       the unit heads: the metal 1 stub over each unit's contacts, and the tie of each end dummy, were as
       wide as the unit, and a metal 1 shape over 3 um wide needs more room to the ring's metal 1 than the
       row leaves. At 0.35 by 60 um LVS found 25 res_high_po in the layout against 16 in the schematic and
       no resistor end on P0 to P7 or OUT: the via 1 box over each head was 0.05 um wide, so the GDS held
       no via 1 cut, and the ports were left unjoined.
     - medium
     - The metal 1 stub and the dummy tie are centred on the unit and held between 0.46 and 2.8 um wide, so
       that a via 1 of full size fits at the narrowest unit and no metal 1 at a head reaches the wide-metal
       rule at the widest. The primitive refuses, before it writes anything, a width that the kit does not
       offer, a length under 0.5 um and a length off the 0.01 um drawing grid, and the error names the
       size and the reason.
     - The size variants r2r_dac8_w0p35 (0.35 by 55 um) and r2r_dac8_w5p73 (5.73 by 400 um) in the
       sign-off's drc, lvs and pex items and in ``make check-variants``. ``tests/test_resistor_widths.py``
       draws a 2-bit ladder at 0.35 and at 5.73 um with Magic, extracts its GDS and compares each
       resistor's end nets with the schematic, and measures the metal 1 and via 1 shapes of the row;
       ``tests/test_variants.py`` requires the refusals, and a short and an off-grid length stop the build
       before it writes a file.
