Design review
=============

The architecture was read against the requirements by readers who had only the
requirements and the plan. Concrete cases were worked through it at the worst
corner with real loads, several with short ngspice runs on the kit's g5v0d10v5
models, and a fault was reported only together with a case that fails. We keep
each finding below with its fix and the test or run that must show it.

Where a test is not built yet, the last column names the row of
``signoff/pending`` that holds it. R12 was found after the first round. R13 is
the first case of a second round and was worked from the rules alone, without a
simulation. R14 was found while synthesising the first blocks. R15 to R20 come
from a review of the block flow as built, by a reader who had the requirements
and the flow's description and ran the flow on blocks of their own. R21 to R25
were found while building and running the charge-recovery benches, and R26 and
R27 while adding scrl_inv_2, scrl_inv_4 and scrl_nor2_1 to them. R28 to R30
come from four small combinational blocks of a user's kind (a six-gate NAND
circuit, an 8-bit parity tree, a 4-bit ripple-carry adder and a 5-input
majority), each run through the default flow with ``make block gatesim``. R31
to R36 were found while adding scrl_oai21_1 and scrl_aoi22_1, R37 to R39
while adding scrl_nand2dr_1, and R40 to R42 in the runs of ``make corners``.
R41 changes the architecture's plan for ``make corners`` and was not read by
another reader. R43 comes from a DRC report on commit 266e9e2 under the kit's
rule diff/tap.22, which neither of signoff's decks checks.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 27 22

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R1. The dual-rail NAND cannot bring Y_N back to null
     - Y_N taken from an inverter on Y inside ``scrl_nand2dr_1`` ramps its own
       input with its supply. With 2 fF per node and t_r from 10 to 100 ns it
       ends the merge at 1.02 to 1.12 V or 2.24 to 2.43 V (tt 27 C, ss -40 C,
       ss 125 C), more than 0.10 V away from the 1.65 V null. The static logic
       and arcs checks cannot see this.
     - High
     - Dual-rail inputs A, A_N, B and B_N. ``Y = !(A & B)`` and
       ``Y_N = !(A_N | B_N)`` are each a single stage on the row's clock pair,
       and the cell declares ``legal = "(A ^ A_N) & (B ^ B_N)"``.
     - ``benches/recovery_nand2dr.sp`` prints the null residual of Y and Y_N,
       held to ``null_residual`` at tt 27 C and ss 125 C. ``make datasheet``
       screens all four legal vectors. CI screens the committed candidates,
       vectors 1, 2 and 3 (A B = 1 0, 0 1 and 1 1), and not vector 0. In the
       full screens of the working tree that became commit 151681e both
       residuals of every vector were at most 8e-5 V. In ``make corners`` at
       commit 1048f1a, which screens all four vectors at the seven points
       beyond tt 27 C and ss 125 C, the largest null residual of the cell
       was 0.15 mV, at ff 125 C (``doc/datasheet.md``, "Nine points").
   * - R2. Series stacks lose energy that does not fall with ramp time
     - A nand2 with "1" on the output-side nfet and "0" on the lower one. The
       inner node follows the output only to about 2.5 V while the output is at
       3.3 V. At t_r of 100 ns, 300 ns and 1 us a cycle costs 86, 66 and 59 aJ,
       against 14.5, 7.9 and 14 aJ for an inverter on the same 3 fF load. nor2,
       aoi21, oai21 and aoi22 contain the same stacks. This is the case of
       "Reversibility for Efficient Computing", section 6.6.4.
     - High
     - The pass device of section 6.6.4 across each series node, drawn by the
       generator and written in the CDL alike. In the nand2 a pfet (W 0.42 um,
       L 0.5 um) from Y to the inner node, gated by the lower input, brings the
       cycle down to 30, 13 and 17 aJ.
     - ``tests/test_inner_node.py`` holds the inner nodes of scrl_nand2_1,
       scrl_nor2_1 and scrl_aoi21_1 within 0.1 V of their rail at a 100 ns
       ramp in the states of section 6.6.4, and shows them stopping short
       with the pass devices removed by a patch to a copy. The aoi21 needs
       three pass devices, and the nand2's pfet is drawn at the pfet row's W
       of 1.22 um (``doc/cells.md``). ``scrl stacks``, run by ``make
       invariants``, lists every weak node of every input state, and
       ``tests/test_stacks.py`` makes it fail on each pass-device patch. The
       benches ``recovery_nand2``, ``recovery_nor2`` and ``recovery_aoi21``
       run every input vector at three ramps and hold the slope of the worst
       vector of each level to the bound of ``triode_slope`` (rows
       ``triode_slope_nand2``, ``triode_slope_nor2`` and
       ``triode_slope_aoi21``). All three miss it at tt 27 C, see R25.
   * - R3. The default gmin of ngspice sets the slow-ramp energy and the
       leakage tables
     - The default 1e-12 S across each junction adds 32.7 pW to the
       three-inverter bench, or 163 aJ per 5 us cycle at t_r 1 us, where E1 and
       E0 are 1.5 and 17 aJ with gmin at 1e-18 S. At ss -40 C the off nfet draws
       3.31 pA instead of 8.4 fA (gmin 1e-15 S), and the minimum-energy ramp
       comes out 10 to 20 times too short. With different values in the
       characteriser and in signoff, Liberty leakage would be 1.8 times the
       device value and exceed the 1.35 bound of the arcs check.
     - High
     - gmin and the tolerances are set once, in ``[spice]`` of
       ``signoff/scrl.toml``, and the characteriser and the benches read them
       from there.
     - Fix in place. Spec row ``gmin_independence``: the minimum cycle energy
       of scrl_inv_1 moves by 2.0 % at tt 27 C and 0.06 % at ss 125 C when
       gmin drops to 1e-18 S. ``make corners`` at commit 1048f1a shows the
       fix falling short below 27 C: scrl_inv_1 moves by 15.8, 16.5 and
       12.5 % at tt, ss and ff -40 C and by 5.3 % at ss 27 C, and every
       cell misses the 5 % row at all three -40 C points, with 7.5 to
       21.5 % (rows
       ``corners:spec:gmin_independence`` and its cell rows on
       ``signoff/pending``). gmin is not changed in this issue: it sets
       every Liberty table and bench of CI, so a new value needs its own
       runs at tt and ss. The characteriser reads ``[spice]`` through
       ``scrl.spice``, and in signoff's arcs check the Liberty leakage of
       scrl_inv_1 lies within 0.2 % of signoff's own runs at tt 27 C and
       ss 125 C.
   * - R4. A single cycle from the operating point does not close the energy
     - The relaxed load and load-of-load of the test circuit in "Adiabatic
       CMOS: Limits of Reversible Energy Recovery and First Steps for Design
       Automation", section 4.1, float at null. The load starts at 1.778 V and
       ends the "0" cycle at 1.463 V. The first cycle gives E1 = -9.7 aJ and
       E0 = 252 aJ, while the second and third give 1.50 and 17.2 aJ and agree
       within 0.1 %.
     - High
     - Three identical cycles per sweep point, with the last one integrated.
       A point is refused unless every node returns within 0.1 mV and the last
       two cycles agree within 1 %.
     - Spec row ``cycle_closure``, and
       ``tests/test_recovery.py::test_one_cycle_from_the_operating_point_is_refused``,
       which runs one cycle from the relaxed operating point in ngspice and
       sees it refused while the third cycle of the same run closes. The
       floating nodes also needed forced starts and a search, see R22.
   * - R5. Linear clock ramps stop ngspice at the tolerances the bench needs
     - At reltol 1e-6 the run stops with "timestep too small" where the hold
       ends and the merge starts, at ss 125 C (t_r 1 ns and 10 ns) and at
       ss -40 C. At reltol 1e-5 E1 reads 174 to 197 aJ against 277 aJ at 1e-6.
       A single stop voids the whole session of a corner.
     - High
     - Linear ramps with rounded ends, and the triode estimate computed for
       the same waveform.
     - Ramps with parabolic ends in ``benches/recovery_sweep.inc`` and in
       ``scrl.triode``. The sweeps run clean at tt 27 C and ss 125 C, with
       the per-ramp settings of R23. A run of the whole sweep at two
       tolerances, compared within the noise floor, was not made: at 1 us the
       energy of the inverter moved from 2.8 aJ at 1e-6 to 2.0 aJ at 1e-7
       (R23), so 1e-7 is used above 1 ns.
   * - R6. A one-site fill or tap breaks the hvntm spacing
     - A one-finger inverter in 1.44 um keeps exactly the 0.185 um hvntm
       enclosure on each side, so its hvntm reaches both cell edges. A 0.48 um
       fill without hvntm between two such inverters leaves a gap below the
       0.70 um hvntm.2 spacing, and the routed block fails DRC.
     - High
     - One hvntm band at a fixed height, drawn from edge to edge in every row
       cell, tap and fill included, as one of the template's implant bands.
     - Fix in place (full-width nsdm, psdm and hvntm bands in each row cell,
       tap and fill included). Signoff's abutment check covers every cell
       pair. In the routed block two inverters of one level are fixed one site
       apart, ``flow/power.tcl`` fails unless exactly one ``scrl_fill_1`` lies
       between them after fill, and signoff's routed check runs DRC on the
       block (``make block``, ``doc/block.md``).
   * - R7. Upper-layer tracks at the site pitch break the met3 and met4 rules
     - met4 needs 0.30 um width and 0.30 um spacing (a 0.60 um pitch), and
       0.615 um from a via3 landing. Tracks every 0.48 um put neighbours
       0.18 um apart. The met2 clock tracks cut every row, so met4 is the only
       vertical layer between rows, and the router would either leave spacing
       errors or lose half its capacity.
     - Medium
     - Per-layer pitches in the template, with met3 at 0.74 um and met4 at
       0.96 um.
     - ``tests/test_template.py``, in which the template loader refuses any
       track pitch below width plus spacing from the kit's technology LEF.
       The block flow takes its tracks from the template, ``make block`` runs
       ``python -m scrl.routedtracks``, which fails when a met3 or met4 signal
       wire of the routed DEF lies off its layer's template tracks, and
       signoff's routed check runs DRC on the block.
   * - R8. A check of clock shapes cannot see PC_P moved onto the edge rail
     - The planted patch ties the pfet sources to VNW and leaves the met2 PC_P
       track where it was. That track still touches no rail, so a shape check
       passes, and logic and arcs cannot tell the difference because both nets
       sit at 3.3 V.
     - Medium
     - ``scrl check`` traces connectivity from each source and drain
       diffusion through licon, li1, mcon and vias. Every pfet must reach PC_P
       and every nfet PC_N, through devices of its own kind only where it sits
       in a series stack, and no source or drain may reach a met1 edge rail.
     - ``tests/faults/pc_p_on_edge_rail.patch`` ties the pfet source of
       ``scrl_inv_1`` to VNW and leaves the PC_P track in place. Two
       ``[[fault]]`` entries in ``signoff/scrl.toml`` plant it: one must fail
       signoff's lvs, and one must make ``make invariants`` print the rail
       failure of ``scrl check`` while a clean copy passes. The trace itself
       is tested in ``tests/test_check.py`` on edited copies of the inverter
       (a source on the rail, a removed clock via, clocks shorted together or
       to a rail).
   * - R9. The gate-level Bennett check expects X on outputs that are valid
       early
     - In the BBMCA element S and the pass-through outputs are on level 2 and
       A' is on level 3 or later. Once rows 1 and 2 are energized the level-2
       outputs are valid, so a rule of X until every level is energized fails a
       correct block.
     - Medium
     - Each output follows its driver's row. It must be X while that row is
       relaxed and equal to the RTL while the row is energized.
     - ``make gatesim`` on the routed ``bbmca_pe`` block, in which each
       output is held to its driver's row, and ``tests/test_gatesim.py``.
   * - R10. The gate-level Bennett check passes a wrong clock order
     - A row that splits while its input sits at null draws 25 uA from PC_P to
       PC_N in an inverter at tt 27 C, with its output at 0.40 V. The Verilog
       model shows X and then the RTL value, so the simulation passes.
     - Medium
     - A monitor on each row fails when any input of the row is X or changes
       between the start of the row's split and the end of its merge.
     - The ``[[fault]]`` entries ``bennett_relax_in_level_order`` (the
       testbench relaxes the rows in level order) and ``gate_one_row_low`` (the
       row tool puts a gate in its driver's row, and the block is placed and
       routed again), each of which must make ``make gatesim`` fail.
   * - R11. Issues sized past three hours
     - The first stage budgets gave 54 min for one ``make check`` on two
       cores. Seven new cells and the block in one issue left about 9 min of
       design time per cell, and nine characterisation corners in one issue
       took over an hour before sign-off.
     - Medium
     - The remaining cells are split over two issues and the BBMCA block is an
       issue of its own. The CI budget is recomputed from a measured signoff
       run (9 s on 8 cores for three cells), which leaves characterisation and
       the bench as the main cost.
     - Measured ``taskset -c 0,1 make check`` time of each issue, recorded in
       ``doc/ci_budget.md``.
   * - R12. The step limit and grid of the bench make one corner's sweep too
       slow for CI
     - A reference run of one inverter with the maximum step at t_r/200 for the
       whole transient took about 600,000 steps (about 35 s on one core) for the
       10 ps point, because the 5 ns holds of three cycles were stepped at
       50 fs. Its 84 runs at one corner took about 1,930 core-seconds, or about
       32 min in one serial session. Two input levels and each vector of the
       multi-input cells would take hours per corner. ngspice runs two model
       threads per process unless ``set num_threads=1``, which made eight
       parallel runs about seven times slower. With zero-area junctions (a
       netlist giving only W and L) the fastest ramps needed chgtol up to 1e-16
       to avoid "timestep too small", and signoff voids a bench run on any
       ngspice error.
     - High
     - The step is limited by t_r only inside the ramps. CI sweeps two points a
       decade plus four refining the minimum, and so does ``make corners`` at
       its nine points, so that it ends in hours. ``make datasheet`` runs the
       full grid at tt and ss. Each vector of a multi-input cell
       runs at three ramps and only the worst is swept. ``set num_threads=1``
       is used, with per-ramp settings that run clean at each corner on the
       extracted netlists.
     - The inverter's bench took 71 s at tt 27 C and 112 s at ss 125 C on one
       core, recorded in ``doc/ci_budget.md``. Each multi-input cell has a
       deck of its own (R21), and these take longer, mostly in the search of
       R22 at ss 125 C.
   * - R13 (second review, case 1). Refusing unclosed points makes the closure
       row always pass and can hide the true energy minimum
     - Points whose last two cycles differ by over 1 % are refused and never
       used, and ``cycle_closure`` takes the largest drift over the points that
       set a reported figure against a 1 % limit, so it cannot fail. At
       ss 125 C, 300 ns gives 6 aJ and closes, while the true minimum of 5 aJ at
       1 us drifts by 1.5 % and is refused along with every slower point. The
       bench then reports 300 ns as the minimum-energy ramp although the energy
       is still falling there, and the slope window, which ends at a tenth of
       that ramp, shrinks with it.
     - High
     - A minimum is accepted only when closed points on both sides of it have
       higher energy. Otherwise six cycles are run at those points, and if that
       does not settle it the bench fails and reports that no minimum was
       found. ``cycle_drift_pct`` is computed before refusal, over every point
       of the slope window and the points around the minimum.
     - ``benches/recovery_sweep.inc`` (phases 2 to 4) and
       ``scrl.recovery.find_minimum``, whose tests in
       ``tests/test_recovery.py`` refuse a lower unclosed point, a minimum at
       the end of the sweep and a sweep with no closed point. The second part
       of the planned test, a run with more cycles giving the same minimum as
       the refusal rule, was not made.
   * - R14. The default ABC mapping crashes on a library without a buffer
     - Synthesising small blocks against the tt Liberty of the five central
       cells, ``abc -liberty`` stops with a segmentation fault in ABC's ``&nf``
       mapper on a block of six NAND gates, because every SCRL cell inverts and
       the library has no buffer. The row tool would then have no netlist.
     - Medium
     - ``flow/synth.tcl`` maps with an ABC script built on ``map``
       (``+strash;dch;map,-a;topo``).
     - The synthesis step of ``make block``, which maps ``bbmca_pe`` in every
       CI run.
   * - R15 (review of the block flow). The global placer diverges on one-row
       regions
     - With a region and group per level over its own row, OpenROAD's
       ``global_placement`` on ``bbmca_pe`` stopped with GPL-0305 or GPL-0307 at
       densities 0.6 and 0.7 and at several bin grids, and finished at others.
       Placing freely first and moving the gates into their rows diverged the
       same way.
     - High
     - The row tool orders each level's gates by the barycentre of their
       drivers and loads, the flow spreads them along their row in that order,
       and OpenROAD's ``detailed_placement`` and ``improve_placement`` legalise
       and shorten the wires inside each row's region.
     - ``make block`` in every CI run, with ``python -m scrl.bennett check`` on
       the placed DEF. Runs with 1 and 2 threads gave the same DEF.
   * - R16. The inverter, fill, inverter row is forced on every block
     - A block of one ``scrl_nand2_1`` and one ``scrl_aoi21_1`` stopped in
       ``flow/place.tcl``, because no level holds two inverters.
     - Medium
     - ``INV_FILL_INV=0`` leaves the row out, and the error names that setting.
       R30 made the row optional by default.
     - ``tests/test_flow.py`` runs ``tests/cases/nand_and_aoi.v`` to its well
       bias grid by default, and expects the refusal with ``INV_FILL_INV=1``.
   * - R17. A narrow block has no room for its met4 straps
     - Two inverters (core 10.08 um) and six inverters on one level (core
       21.6 um) stopped in pdngen with PDN-0185.
     - Medium
     - The floorplan makes the core at least as wide as the two straps need.
     - The same test of ``tests/cases/nand_and_aoi.v``, whose core would
       otherwise be 20.64 um wide. Two- and six-inverter blocks routed in
       runs outside CI.
   * - R18. The met4 straps are off the met4 tracks, and wide blocks leave
       wires off the tracks
     - pdngen measures a strap's offset to its centre, and the flow took half
       the strap's width off a second time, so the straps of ``bbmca_pe`` lay
       at x = 11.92 um and on. A generated block of 200 gates in five levels
       routed with no violation and passed signoff's routed check, yet
       ``python -m scrl.routedtracks`` found 4 of 943 met3 and met4 wires off
       the template's tracks, and one of 153 gates on three unbalanced levels
       found 6 of 956.
     - Medium
     - The straps are now centred on met4 tracks (x = 12.72 um and on, every
       14.4 um). With the check of R29, the 200-gate block still has 1 of 699
       wires off its tracks, a met4 wire 1.68 um right of a strap's centre,
       and the unbalanced block 2 of 702 (a met4 wire at x = 684.000 um and a
       met3 wire at y = 2.775 um). No fix yet.
     - ``make block`` checks the tracks of ``bbmca_pe`` and
       ``carry_lookahead`` in every CI run. The 200-gate and unbalanced blocks
       are ``tests/cases/wide_block.v`` and ``tests/cases/unbalanced_block.v``
       (``make block BLOCK=wide_block``, about 8 and 14 minutes on two
       threads), not run in CI. Their misses are the rows
       ``plan:miss:wide_block`` and ``plan:miss:unbalanced_block`` of
       ``signoff/pending``.
   * - R19. Outputs that no gate drives pass the row tool
     - An output tied to 1'b1 passed synthesis and the row tool and stopped
       only in the detailed router (DRT-0305). An output wired to an input
       passed the whole flow and belonged to no row.
     - Low
     - The row tool refuses both, naming the output.
     - ``tests/test_bennett.py`` with ``tests/cases/bennett_constant_output.v``
       and ``tests/cases/bennett_feedthrough.v``.
   * - R20. Instance names from a generate loop are refused
     - A generate loop of ``scrl_inv_1`` gave the instance name ``inv[0].u``,
       which the row tool refuses to write into ``rows.tcl``.
     - Low
     - Synthesis renames escaped names to plain words (``rename -unescape``).
     - ``tests/test_flow.py`` synthesises ``tests/cases/generate_inverters.v``
       and writes its rows.
   * - R21 (building the bench). A deck cannot select its parts with
       ``.if``
     - With the kit's models read in, any ``.if`` in the deck, even
       ``.if (1)`` around one resistor, ends ngspice with a fatal error and 89
       undefined parameters of the kit's capacitor and resistor files.
       Keeping every cell's test circuit in one deck made each transient 12
       times slower and the operating point fail.
     - Medium
     - One deck per cell (``recovery``, ``recovery_nand2``,
       ``recovery_aoi21``) around a shared control section,
       ``benches/recovery_sweep.inc``, and the chains and rings in a bench of
       their own (``static``). The multi-input screen uses 1 us in place of
       the inverter's minimum-energy ramp, which a separate deck cannot read.
       The locked spec rows judge the inverter's bench, and rows of our own in
       ``signoff/scrl.toml`` hold the other two to the same bounds.
     - Every bench in signoff's spec check.
   * - R22. The relaxed nodes float, so neither the operating point nor three
       cycles settle them
     - The load-of-load's output has only attoampere leakage to its clocks.
       At tt 27 C the operating point took gmin and source stepping and then
       gave nanoampere branch currents, and at abstol 1e-19 it failed. At
       ss 125 C the node drifted by 0.2 to 45 mV per cycle from 30 ns to
       30 us ramps, with a time constant of microseconds, so most points
       there were refused.
     - High
     - The nodes of the relaxed cells are forced at time zero with ``.ic``,
       to null or to where the last closed point of the same level left them.
       When a point does not close, the bench searches for the start of each
       drifting node that gives no drift over the last cycle (widening steps,
       then regula falsi with the Illinois rule, eight attempts at most). For
       the same reason the load-of-load of the multi-input cells is an
       inverter.
     - The inverter's sweep closes every point at tt 27 C, and at ss 125 C it
       finds and brackets the minimum (``doc/datasheet.md``). Refused points
       are counted in the figure ``refused_points``.
   * - R23. The bench's tolerances stop or bias the sweep
     - At reltol 1e-5, E0 of scrl_inv_1 at 1 us read 8.4 aJ against 2.0 aJ
       at 1e-7. At 1e-7 the nand2 and aoi21 benches stopped with "timestep
       too small" at 1 to 32 ps ramps, the inverter at ss 125 C at 32 ps with
       trtol 7, and each of them on an input source's branch current with
       ideal sources on the gates.
     - High
     - reltol 1e-7 from 1 ns up and 1e-6 below, trtol 1, and 100 ohm in
       series with each input source. The static cycle keeps trtol 7, which
       stopped at the input edge with 1. Each point prints its settings. The
       slow-ramp energies are good to about 10 %: with 400 samples a ramp
       instead of 100, E0 at 1 us moved from 2.00 to 2.27 aJ.
     - The CI runs of the benches at tt 27 C and ss 125 C, which signoff voids
       on any ngspice error.
   * - R24. The cross-check sum counts capacitor current as loss
     - The charge PC_P passes into the pfet's source junction and overlap
       capacitance is weighted by the whole device voltage, which puts the
       sum 22 % above the source integral for E1 at 10 ns. For E0 the sum
       misses the loss in the relaxed load and is 18 % low. With E1 about
       twice E0 the ratio of the gap to ``|E1 - E0|`` is 0.45 at tt 27 C and
       0.51 at ss 125 C, against the 0.5 bound. Subtracting the clock current
       of the other level's run fixed E1 but put E0 20 % low.
     - Medium
     - No fix. The comparison ramp stays at 10 ns, where the ratio is lowest
       at both corners, and the miss at ss 125 C is on ``signoff/pending``.
       The swap of E1 and E0 still gives a ratio near 1.
     - ``tests/test_recovery.py`` applies
       ``tests/faults/recovery_e1_e0_swapped.patch`` to a copy of
       ``scrl.recovery`` and sees the ratio rise past 0.5, and checks the sum
       against I^2 R T of a resistor.
   * - R25. The relaxed load loses a fixed few attojoules a cycle
     - While the driver's output is near null the load's devices are off and
       its output follows the driver through the gate-drain capacitance, and
       it snaps back when a load device turns on. This costs the inverter
       about 3 aJ a cycle at every ramp from 100 ns to 10 us at tt 27 C, so
       the simulated log-log slope falls from -0.93 at 10 to 30 ns to -0.84
       at 30 to 100 ns while the triode estimate stays at -1.00.
       ``slope_error`` is 0.20 for the inverter at tt 27 C, 0.27 for
       scrl_inv_2 and scrl_inv_4, and 0.33, 0.30 and 0.36 for the worst
       vectors of nand2, nor2 and aoi21, against 0.15. At ss 125 C the aoi21
       still misses, with 0.16. The two points that R26 adds under the top of
       the window raised each figure (the inverter's from 0.16), because they
       sample the flattened part.
     - Medium
     - No fix: the loss belongs to the circuit, and the estimate of
       "Reversibility for Efficient Computing", section 6.6.2, leaves it out.
       The misses are on ``signoff/pending``. A second simulation, ``make
       split`` at commit 272be00, runs the inverter's test circuit at tt
       27 C for six cycles at 100 ns, 300 ns, 1 us and 3 us and integrates
       each source over the last cycle. The rails of the load and the
       load-of-load sit at 1.65 V and pass only leakage charge over a closed
       cycle, so they deliver under 0.02 aJ, and the driver's clocks deliver
       all of E1 + E0 (21.2, 10.4, 7.3 and 9.1 aJ) but the well's 0.002 to
       0.39 aJ. Zero-volt sources in the inputs of the load and the
       load-of-load show where that energy is lost: 6.2, 4.9, 4.1 and
       3.7 aJ in the relaxed load and under 0.01 aJ in the load-of-load.
       E = A/t + B through the load's share at 100 and 300 ns gives a fixed
       part of 4.2 aJ. The sweep of ``make datasheet`` at commit 639ccb4
       (21.3, 15.3 and 11.5 aJ at 100, 158 and 251 ns) implies 5.0 aJ
       through either pair, so the relaxed load holds about 85 % of the
       fixed part, which is nearer 4 to 5 aJ than the 3 aJ above. The
       totals of the split lie within 0.3 % of the sweep at 100 ns and 1 us.
       The spec rows still judge the whole cycle energy.
     - The spec rows ``triode_slope`` and ``triode_slope_`` of inv_2,
       inv_4, nand2, nor2 and aoi21. ``make split`` and
       ``tests/test_split.py``.
   * - R26. The slope window can hold a single point
     - The window runs from 10 RC to a tenth of the minimum-energy ramp. At
       ss 125 C the minimum of scrl_nor2_1 lies at 237 ns and 10 RC at
       3.2 ns, so the window spans under a decade, and at two ramps a decade
       it held one closed point. ``scrl.recovery`` then has no slope and
       fails, and every figure of that bench went unmeasured.
     - Medium
     - The refinement adds two ramps, a half and three quarters of a grid step
       under a tenth of the closed minimum. The refinement moves the minimum
       by a quarter step at most, so both stay inside the window.
     - The CI runs of the benches at ss 125 C, where the nor2 window now
       holds three points.
   * - R27. One chgtol does not run every bench clean
     - With the ``chgtol`` of 1e-16 in ``[spice]``, the scrl_nor2_1 bench at
       tt 27 C stopped with "timestep too small" in the merge of its 10 ns
       ramp, for the worst vector of level 1, and signoff voided the run.
       With 1e-17 in every deck, scrl_nor2_1 ran clean, but scrl_aoi21_1 at
       tt 27 C (1 ns ramp) and scrl_inv_4 at ss 125 C stopped instead.
     - Medium
     - Each deck sets ``chgtol_bench``: 1e-17 for scrl_nor2_1 and 1e-16 for
       the others, chosen by running each sweep at tt 27 C and ss 125 C.
       Each point prints it. In ``make corners`` at commit 1048f1a, 80 of
       the 81 recovery runs went through; recovery_oai21 at ff 27 C stopped
       in its 1 ns ramp (vector 4, level 1) in all eight attempts, and
       signoff voided the run (R42).
     - The CI runs of the benches at tt 27 C and ss 125 C, which signoff voids
       on any ngspice error.
   * - R28 (blocks of a user's kind). Generated net names match ports but
       for case
     - The six-gate block with ports N1, N2, N3, N6, N7, N22 and N23 routed
       with ``INV_FILL_INV=0``, and signoff's routed LVS failed with "25 nets
       in the layout, 22 in the schematic; in the layout, port n1 lacks 2
       nfet_g5v0d10v5 gate". Synthesis had named internal nets n1, n2 and n3
       beside the ports, and the SPICE netlist that LVS compares folds case.
       ``tests/cases/carry_lookahead.v`` (ports N0 to N3, G0 and G1) fails
       the same way at commit deccb2c with ``INV_FILL_INV=0``: "22 nets in
       the layout, 21 in the schematic; in the layout, port n0 lacks 1
       nfet_g5v0d10v5 gate".
     - High
     - ``flow/synth.tcl`` lengthens each generated prefix (g and n) with
       underscores until no name of the design matches it but for case, and
       the row tool refuses a netlist in which two names of ports, nets or
       instances differ only by case, naming both.
     - ``tests/test_bennett.py`` synthesises ``carry_lookahead`` (prefixes
       g\_ and n\_) and ``names_taken`` (g\_\_ and n\_\_), and refuses
       ``bennett_case_net`` and ``bennett_case_instance``. ``make check``
       builds ``carry_lookahead`` through ``make block gatesim``, and
       signoff's routed check matched its 25 devices in a run outside CI
       (``doc/block.md``).
   * - R29. The track check takes a via's landing pad for a wire
     - The adder and the majority routed with no violation and passed
       signoff's routed DRC and LVS, but ``make block`` stopped in
       ``python -m scrl.routedtracks`` with "met3 wire of a[0] at y 5.550 um
       is off the met3 tracks". The DEF held ``NEW met3 ( 7920 5365 ) ( *
       5550 )``, a jog between an M2M3 via at y 5.550 and an M3M4 via at
       y 5.365. The check judged each GDS shape by its bounding box, so a
       square pad or a router patch (a RECT) counted as a wire along met3.
     - Medium
     - The check reads the routed DEF. A segment along its layer's direction
       is a wire and must lie on a track. Jogs, vias and the router's RECT
       patches of minimum-area metal are counted and not held to a pitch.
       Anything in the routing that the reader does not understand fails.
     - ``tests/test_flow.py``: a jog with a pad at each end off the tracks
       passes, a wire one grid step off its track fails on met3 and on met4,
       a wire under a pad and a patch still fails, and a missing, garbled or
       cut DEF is refused. ``tests/cases/ripple_adder4.v`` and
       ``tests/cases/majority5.v`` pass ``make block gatesim`` in runs
       outside CI (``doc/block.md``).
   * - R30. The inverter, fill, inverter row stops blocks without an
       inverter pair
     - The six-gate block stopped at placement with "no level holds two
       scrl_inv_1 for the inverter, fill, inverter row", because the row was
       required of every block unless ``INV_FILL_INV=0`` was given.
     - Medium
     - ``INV_FILL_INV`` is ``auto`` by default, which places the row where a
       level holds two scrl_inv_1 and otherwise prints that it is left out.
       ``flow/config.mk`` sets it to 1 for ``bbmca_pe``, so the proof block
       still fails without the row. A value other than 1, auto or 0 fails.
     - ``tests/test_flow.py``: ``nand_and_aoi`` reaches its well bias grid by
       default and is refused with 1 or a wrong value, and the setting is 1
       for ``bbmca_pe`` only. ``make check`` builds ``carry_lookahead``,
       which has no inverter pair, and ``bbmca_pe``, which holds the row.
   * - R31. No single pass device holds the stack nodes of scrl_aoi22_1
     - Without pass devices ``scrl stacks`` finds nine weak nodes in eight
       states. The device of section 6.6.4 that scrl_nand2_1 and
       scrl_aoi21_1 use, a pfet from the inner node to Y or to the pull-up
       node, fails here, because no single input being low makes Y high. A
       pfet gated by A2 from xa to Y leaves xa following a low Y through a
       pfet in state 0 0 1 1, and from xa to xp it joins PC_P to PC_N in
       state 1 0 1 1.
     - High
     - The cell holds two inverters on its own clocks, na of A2 and nb of B2.
       Pfets gated by B1 and B2 join xa to na, pfets gated by A1 and A2 join
       xb to nb, and an nfet gated by A1 joins xp to na: 17 devices in 18
       sites.
     - ``make invariants`` (``scrl stacks`` on every schematic);
       ``tests/test_stacks.py`` holds the nine findings of
       ``tests/faults/aoi22_without_pass_devices.patch``, and
       ``tests/test_inner_node.py`` runs states 1 0 1 0, 1 1 0 0 and 1 1 1 0
       with and without the added devices.
   * - R32. Pass devices cost energy in the states that do not need them
     - Runs of the inner-node deck over every input state on the schematics
       (outside the test, on the working tree of commit 5f52276 with the
       schematics of commit 271828f) gave, with and
       without the pass devices: scrl_aoi22_1 in 0 0 0 0, 427.8 aJ against
       101.0 aJ; scrl_oai21_1 in 0 0 0, 166.7 aJ against 51.3 aJ;
       scrl_aoi21_1 in 0 0 0, 259.6 aJ against 114.4 aJ; scrl_nand2_1 in 0 0,
       66.8 aJ against 15.0 aJ. The worst state of scrl_aoi22_1 with the
       added devices costs more than its worst state without them.
     - Medium
     - No fix yet. The energy of the extra nodes does not fall with the
       ramp as badly as a weak node's, but it adds to every cycle.
     - ``tests/test_inner_node.py`` compares only the weak states. The
       recovery benches pick each level's worst vector on the extracted
       netlist and sweep it (``doc/datasheet.md``).
   * - R33. ngspice stops in the characterisation of scrl_aoi22_1
     - ``make liberty`` failed on scrl_aoi22_1 at tt and at ss with "Timestep
       too small ... trouble with node v_b2#branch" at the edge of another
       input, so the delay and slew measures of that point were out of
       interval. The deck drove every input from an ideal source.
       ``.options method=gear`` or a 1 ohm resistor in series with the held
       inputs let the same point finish, with delays within 0.01 %.
     - Medium
     - The characteriser drives every input through 1 ohm, with the pin's
       node measured, so that trapezoidal integration stays the simulator's
       method everywhere. The change moved the Liberty figures of the other
       cells in their last digits (for example the rise of scrl_inv_2 at
       0.2 ns and 10 fF from 132.6 to 132.7 ps).
     - ``make liberty`` in every CI run, which fails on any ngspice error,
       and signoff's arcs check against it.
   * - R34. A routed wire off its track in a library without scrl_aoi22_1
     - With scrl_oai21_1 in the library and before scrl_aoi22_1 was, synthesis
       chose four scrl_oai21_1 for ``bbmca_pe``, which routed with no
       violation, but ``python -m scrl.routedtracks`` found 1 of 91 wires
       off the tracks: a met3 wire of a_n at y = 7.200 um between two
       wrong-way met3 jogs. The driver's pin lies at x = 28.56 um, 0.64 um
       right of the edge of the met4 strap at x = 27.12 um, and the route
       leaves it on met1 to x = 35.76 um before it rises. The same flow ran
       twice with the same result.
     - Medium
     - No fix. With scrl_aoi22_1 in ``pass_a`` the committed block routes
       with all 91 wires on the tracks. We have not found what makes the
       router leave the track grid here, as in ``wide_block`` and
       ``unbalanced_block`` (R18), and a block of a user's kind can meet the
       same miss.
     - ``make block`` checks the tracks of ``bbmca_pe`` and
       ``carry_lookahead`` in every CI run.
   * - R35. A fourth source in the shared bench circuit stops the scrl_inv_2
       bench
     - At commit 271828f ``benches/recovery_circuit.inc`` held the source and
       resistor of a fourth input for scrl_aoi22_1, between the third input's
       source and its resistor. No three-input deck used them, but they
       changed the order of every deck's matrix, and the recovery_inv_2 run
       at tt 27 C stopped with "Timestep too small ... trouble with node
       vsub#branch" at 30.5 ns, both in CI (perdecade=2) and in ``make
       datasheet`` (perdecade=5). signoff voids a run on any ngspice error,
       so five rows of scrl_inv_2 had no value.
     - High
     - The fourth input's source and resistor stand in
       ``benches/recovery_aoi22.sp`` after its cells, the deck sets
       ``fourth_input``, and the sweep alters the source and adds its power
       only then. The three-input decks are as they were before commit
       271828f.
     - The CI run at commit e1b90b9 and ``make datasheet`` at the same
       commit (``doc/ci_budget.md``, ``doc/datasheet.md``). Before them,
       ``signoff sim`` of recovery_inv_2 at tt ran without an error at
       perdecade=2 and at perdecade=5 with fullscreen=1.
   * - R36. The full sweep of scrl_aoi22_1 stops in ngspice
     - At commit e1b90b9 the recovery_aoi22 run of ``make datasheet`` at
       tt 27 C (perdecade=5, fullscreen=1) stopped with "Timestep too small
       ... trouble with node vsub#branch" at 42.3 ns, in the sweep of vector
       5 at a 251 ps ramp, and signoff voided the run. At commit 271828f,
       before the fourth input moved into the deck (R35), the same run at
       tt finished and the one at ss 125 C stopped the same way. Copies of
       the deck with chgtol 1e-15 and 1e-17 in place of 1e-16 stopped 8 and
       96 times in about their first 200 points at tt. The CI runs, at two ramps a
       decade and with the committed candidates, finished at both corners. In
       ``make datasheet`` at commit 639ccb4 the runs at both corners stopped
       the same way, at tt after 42.3 ns of a sweep transient and at ss after
       0.05 ns.
     - High
     - No fix yet. ``doc/datasheet.md`` is written from the runs of that
       ``make datasheet`` without recovery_aoi22 and marks its figures
       missing. The row ``plan:miss:datasheet_aoi22`` of
       ``signoff/pending`` holds it open.
     - ``make datasheet``, outside CI.
   * - R37. The characteriser drives inputs outside the function low
     - At commit 9dcc55b the characteriser held every input that an arc's
       output function does not name at 0. For the arc from A_N to Y_N of
       scrl_nand2dr_1 that holds B low while B_N, on the side of the arc, is
       low too, a state the cell is not specified for, and the partner A did
       not move with A_N.
     - High
     - A cell with an entry in ``scrl.cells.LEGAL`` takes its complementary
       pairs from the legal expression. The partner of the switching input
       moves the other way at the same instant, every other input is held at
       a legal level, and leakage is taken in the legal states only.
       ``scrl stacks`` also checks only the legal states.
     - ``tests/test_characterise.py`` (side states, partner edges and legal
       leakage of scrl_nand2dr_1), ``tests/test_characterise_runs.py`` (a
       dual-rail toy cell in ngspice, whose outputs cross half the supply only
       when the partner moves), ``tests/test_stacks.py``, and signoff's logic
       and arcs checks with the cell's ``legal`` key.
   * - R38. A Verilog model can lose the delays of an output
     - ``scrl.specify`` wrote each model's ``specify`` block from the arcs that
       the Liberty file held. A Liberty file without the arcs of Y_N would have
       given a model of scrl_nand2dr_1 with no delay on Y_N, and no error.
     - Medium
     - ``scrl.specify`` requires, for every output, an arc from each pin that
       its function reads and from no other pin, and stops ``make verilog``
       otherwise.
     - ``tests/test_specify.py`` (both outputs of a two-output Liberty case,
       and refusals of missing arcs and of an arc from the other rail).
   * - R39. Synthesis never chooses scrl_nand2dr_1
     - ABC does not map onto a cell with two outputs, and says so in the
       synthesis log of ``bbmca_pe``. A user's block gets the cell only by
       instantiating it, and the complementary inputs are then the user's to
       wire. ``make gatesim`` compares the block with its RTL but does not
       check that each pair is complementary. The Verilog model computes both
       functions for any inputs, as the schematic does, so a block fed an
       illegal pair still simulates alike in both.
     - Low
     - The proof block instantiates the cell in its pass-through stage, and
       ``doc/block.md`` says so. No check of the pairs in a user's block.
     - ``tests/test_gatesim.py`` checks, for ``bbmca_pe`` only, that both
       pairs of scrl_nand2dr_1 are complementary in every input vector of the
       RTL.
   * - R40 (make corners). A transient of the characteriser stops at
       ss -40 C
     - In the first ``make corners`` at commit 3bd4d60, ngspice stopped
       with "timestep too small" 3e-17 s into one point of scrl_nand2_1 at
       ss -40 C (input B, the fastest slew, 2 fF), on the branch of B's
       source, before any input moved. The measurements of the
       point failed, and with them the cell's Liberty at that corner. The
       same point ran through with the print step halved, with gmin at
       1e-14 S, or with 10 ohms in the input, and the three gave delays and
       slews within 0.02 % of each other. It still stopped with the step
       ceiling halved, with gear integration, or with chgtol at 1e-17.
     - Medium
     - After each transient the deck compares the last time point with the
       stop time and runs a transient that stops short once more with half
       the print step, which sets the first step. The characteriser names
       every point that it ran twice in its line of the run. A second stop
       leaves the measurements to fail, and the cell with them.
     - ``tests/test_characterise.py`` (the rerun after every transient, and
       the retry line read and refused when garbled or repeated) and
       ``tests/test_characterise_runs.py`` (ngspice runs the rerun of a
       transient cut at half its stop time and gives the figures of a clean
       run).
   * - R41 (make corners). Five ramps a decade at nine points do not fit in
       a working day
     - The architecture asks ``make corners`` to sweep five ramps a decade, as
       ``make datasheet`` does. From 10 ps to 100 us that is 36 grid ramps
       a sweep against 15 at two a decade, and both add the same six ramps
       placed from the minimum (``benches/recovery_sweep.inc``), and
       at seven of the nine points every input vector of the multi-input
       cells is screened as well, because the committed candidates were found
       at tt 27 C and ss 125 C only. The run with the shorter sweep already
       takes the time given in ``doc/ci_budget.md`` on six cores.
     - Low
     - ``make corners`` sweeps each point as CI does, two ramps a decade and
       the refining points around the minimum, and the README says so. The minimum's
       ramp and energy come from the refining points, so the grid sets how
       finely they are placed, not which decade holds them. The full grid at
       the seven added corners is not run.
     - ``signoff/corners.toml`` and the run of ``make corners`` in
       ``doc/ci_budget.md``.
   * - R42 (make corners). The nine points
     - ``make corners`` at commit 1048f1a ran the benches of the nine cells
       at tt, ss and ff, each at -40, 27 and 125 C. Every swing row that has
       a figure is met at every point. The null residual is at most 2.23 mV
       (scrl_aoi22_1 at ss 125 C) against 100 mV. The architecture expects
       ss -40 C to be the weakest point for the null residual, because the
       pfet keeps about 0.24 V of overdrive at the null end. The runs put it
       second: its worst is 2.11 mV (scrl_aoi22_1), against 2.23 mV at
       ss 125 C and 1.82 mV at tt 125 C. The three inverters show at most
       0.01 mV, the figure's step, at every point. Two
       runs gave no figure: recovery_oai21 at ff 27 C stopped in ngspice
       (R27), and at ff 125 C the points of scrl_aoi22_1's level-0 vector at
       1.33 and 1.78 us did not close within 1 % in eight attempts, so its
       post-processor found no minimum between closed points. Every cell
       misses the triode slope at -40 C (0.29 to 0.62) and at ss 27 C (0.26
       to 0.54), where the minimum-energy ramp moves out to 2.4 to 13 us and
       the slope window, which ends at a tenth of it, grows with it. R25 traces the miss at tt 27 C to the relaxed
       load; the other points were not split.
     - High
     - No fix in this issue. Each missed row is on ``signoff/pending`` as
       ``corners:spec:ROW`` with its figures and points, and ``make corners``
       prints every point that misses a swing row, here the two runs without
       a figure. The bench of scrl_oai21_1 keeps its chgtol, and the closure
       limit of the post-processor stays at 1 %.
     - ``make corners`` and ``python -m scrl.corners`` with
       ``tests/test_corners.py``; ``doc/corners.csv`` and the section "Nine
       points" of ``doc/datasheet.md`` hold the figures of the run. A second
       signoff step at commit 0496f3b over the same libraries gave the same
       ``doc/corners.csv`` byte for byte.
   * - R43. hvi encloses the substrate tap by too little at a block's edge
     - scrl_tap_1 drew its substrate tap from y 0.14 um, and hvi ends at the
       cell's bottom edge, so hvi enclosed the tap by 0.14 um against the
       0.18 um of diff/tap.22. Inside a block the next row's hvi covers the
       shared edge, but the first and last rows end there. At commit 266e9e2
       the report found 12 such places in the routed ``bbmca_pe``, 45 in
       signoff's abutment array and 3 in the cell's own DRC. The kit's
       KLayout deck and Magic's rules do not check diff/tap.22, so signoff
       passed them.
     - High
     - The substrate tap spans y 0.18 to 0.41 um. Its top stays 0.185 um
       below the hvntm band (hvntm.6a), so the tap is 0.23 um tall and its
       licons have 0.03 um of tap above and below. The tap PCell takes the
       kit's rule for a licon in a tap, inside it (licon.6) with 0.12 um
       along it (licon.7), in place of licon.5a, which is for diffusion.
       ``scrl check`` holds every cell to the 0.18 um enclosure, with hvi
       ending at the top and bottom edges. scrl_aoi21_1, scrl_oai21_1 and
       scrl_aoi22_1 draw diffusion 0.15 um from their left edge, which meets
       the rule only beside a neighbour, so the check takes hvi past a side
       edge as continuing; the flow's end caps and fill give every cell one.
     - ``scrl check`` (rule hvi) with ``tests/test_check.py``: the
       substrate tap grown down to 0.175 um or hvi cut back 5 nm from the
       bottom edge fails, the drawn tap passes, and hvi cut back from
       scrl_aoi21_1's left edge fails. ``tests/test_pcell_sizes.py`` draws
       the 0.23 um tap and refuses one of 0.165 um.
