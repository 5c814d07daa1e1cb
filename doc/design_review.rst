Design review
=============

*Design review of the architecture* lists eleven findings (R1 to R11), five more from its review of the carry-path changes (R12 to R16) and five from its review of the timing, budget and release-one changes (R17 to R21), each with a failing case and the fix that the architecture took up. The table below keeps every finding with the check or test that covers it in this release. A finding covered by a row of ``signoff/pending`` stays open until that row is removed, and ``make test`` prints the list at the end of every run.

The signoff items named below are those of ``signoff run signoff/sera.toml``. The drawn cells of this release are ``sera_fa_mirror_1``, ``sera_fa_mirror_2``, ``sera_fa_minterm_1``, ``sera_fa_even_1``, ``sera_fa_odd_1``, ``sera_ha_1``, ``sera_inv_1``, ``sera_endcap`` and the spacers ``sera_spacer_1``, ``sera_spacer_2`` and ``sera_spacer_4``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The nBuLay that the deck generates under NWell wider than 3.0 um lies 0.15 to 0.38 um from a drawn nBuLay that stops short of the top, and NBL.b (1.5 um) fails.
     - high
     - nBuLay is drawn over the whole cell, edge to edge.
     - signoff ``drc`` on the four drawn cells, and ``abutment`` item ``rows_7.56um``. ``tests/test_layout.py::test_nbulay_covers_the_slice``.
   * - R2
     - Two slices in flipped rows that share the VSS rail face each other with their iso wells, and their VNW is not joined, so NBL.c and NBL.d fail.
     - high
     - The ring's bottom and side bands, the PMOS well and nBuLay reach the cell edges, so abutting cells merge into one well.
     - signoff ``drc`` on the four drawn cells, and ``abutment`` item ``rows_7.56um``.
   * - R3
     - OpenROAD leaves gaps of whole sites. With a 0.48 um site, no spacer of one or two sites passes NW.a and NBL.a, and each gap cuts the VNW strap.
     - high
     - The site is 1.44 um, every width is a multiple of it, spacers of 1, 2 and 4 sites carry the full frame, and the routed block places fillers before routing.
     - The 1.44 um site in ``cells/sera_slice.lef``, checked by signoff's ``lef`` item and by ``tests/test_views.py::test_site_lef`` and ``test_width_off_site_raises``. The spacers of 1, 2 and 4 sites (doc/frame.rst) pass signoff's ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef`` and ``original`` items on their own and beside every row cell. ``tests/test_layout.py::test_spacer_is_nwell_edge_to_edge`` and the tie check cases ``spacer*`` in ``tests/cases/ties/``. The routed block (doc/block.rst) fills its gaps with all three spacers and passes signoff's ``routed`` item, DRC and LVS.
   * - R4
     - VPW moves only the NMOS, so a trim that brings each stage back to nominal left about half of the zero-bias sigma, and a search that stopped on a bound counted as trimmed.
     - high
     - The trim restores the 8-bit carry delay of each carry direction, even slices for one and odd slices for the other. A search that ends on a bound counts its sample as unmet.
     - The bench ``trim`` (``sera/trim.py``, doc/studies.rst, Trim) trims the rising 8-bit delay with the even slices' VPW and the falling one with the odd slices', each slice taking its share of its direction's error. A sample whose VPW ends on a bound, or whose final run misses either target by more than 0.5 ps, prints ``unmet = 1``, and the row ``trim_unmet`` allows none. ``tests/test_trim.py``: ``test_search_that_ends_on_a_bound_is_unmet``, ``test_target_met_with_a_vpw_on_a_bound_is_still_unmet`` and ``test_tolerance_of_the_target``. Over seeds 1 to 30 at typ the trimmed sigma was 0.0339 (rising) and 0.0376 (falling) of the zero-bias sigma, and no sample was unmet.
   * - R5
     - Liberty tables for the arrays and their re-simulation in the arcs check do not fit CI (1,686 delay tables for rca4, rca8 and rca16).
     - high
     - The arrays are listed as cells for DRC, LVS, extraction and LEF, and the project's benches stand in for logic and arcs. The macro timing models of the arrays are written by OpenSTA.
     - The array bench ``array`` (``python3 -m sera.arraybench``, doc/arraybench.rst) is named by the ``[[cell]]`` entries of sera_rca4, sera_rca8 and sera_rca16 with the reason. At typ and slow it runs each array through a fixed list of vectors with every carry-propagate length and both edges of the carry in and of B[0], holds every result to a + b + ci (rows ``rcaN_sums``) and the worst delay of lengths 4 and 8 to within 10% of the chain bench's alternating chain of the same slices through the same vectors (rows ``rcaN_lengthL_ratio``). ``tests/test_arraybench.py`` covers the vector list, the worst per length, wrong bits, missing and garbled waveforms and netlists, and one delay against an ngspice ``meas`` of the same path. On the extracted arrays every result was right and every row met at typ_1p20V_25C and slow_1p08V_125C, with ratios of 1.012 to 1.063 (doc/arraybench.rst). The bench ``macro_model`` holds six arcs of each array's timing model, both edges, to ngspice on the extracted arrays at every corner, and the odd slices' three sum arcs again at the third point of the output's load index (rows ``macro_rcaN_*``), with the sum tables timed in the extracted ``sera_rca4`` at every point of their load index (doc/arrays.rst, Timing model).
   * - R6
     - Characterisation at the first grid needs about 79 minutes on 8 cores.
     - high
     - The budget is counted in core-minutes, slice tables are 5 x 5, and one transient serves both outputs and both edges.
     - ``python3 -m sera characterise`` (doc/characterisation.rst): 5 x 5 tables, one ngspice process for each input edge and side state, each transient stopped after its last threshold crossing. Each point is a transient of one input edge, not of both, because a stopped run leaves the second edge no fixed start. For the seven logic cells at three corners, make liberty took 30.71 and 37.18 core-minutes and three clean-clone CI runs 33.93, 37.81 and 40.02 on the same decks, against the 40 of the budget, which is therefore still pending (``review2:case3``).
   * - R7
     - The trim search spends about 29 runs per sample with finite-difference Jacobians.
     - high
     - Each chain run measures every stage delay of both directions, and every VPW is updated from its own stage. The iteration cap is a count.
     - The bench ``trim`` reads all stage delays of both edges from each run, and ``least_squares`` takes a diagonal Jacobian whose slopes come from each slice's own pair of stages by secant steps. ``tests/test_trim.py``: ``test_secant_step_by_hand``, ``test_search_on_a_linear_chain_by_hand`` (three runs, checked against a hand calculation), ``test_cap_is_a_count_of_runs`` and ``test_whole_sample_holds_to_its_run_budget``. At typ a sample took 5 or 6 chain runs, 154 for 30 samples.
   * - R8
     - A slice placed as a macro among kit rows meets a kit row of the opposite rail, and a kit NWell 0.39 um past its cell edge would merge VNW with VDD.
     - high
     - The slice height is the frame's own. Arrays carry guard bands on all four sides (end caps left and right, guard rows top and bottom), and the macro block places the array with a halo.
     - The macro block ``adder8`` (doc/block.rst, Macro block) places ``sera_rca8`` at R0 between kit rows with a halo of 4.80 um on each side, two kit rows below and one above. ``signoff run signoff/adder8.toml`` passes drc with the array held as a black box whose metal and NWell near the kit cells are kept, and the kit's deck with its extra rules found no marker on the whole of that block's GDS, the array's inside included. ``make test`` runs ``scripts/guard_trial.py`` on ``sera_rca4`` with kit cells abutting all four sides through the kit's deck, and fails on any marker (none on this tree; a bare slice gave 40). ``tests/test_guard_trial.py`` checks the arrangement and the report reader. ``tests/test_layout.py`` checks the end cap's own distances (``test_endcap_wells_clear_the_outer_edge`` for NBL.d, ``test_endcap_substrate_tie_clears_the_nbulay`` for NBL.f).
   * - R9
     - A ring with a gap passes both the kit deck and Magic LVS, yet in silicon the gap ties VPW to the substrate.
     - medium
     - Every layout is checked for one closed NWell ring over nBuLay around each iso well, at least 0.62 um wide all round.
     - The ring check (``sera/ringcheck.py``), run by every build, with ``tests/test_ringcheck.py``. The fault ``ring_open`` (``tests/faults/ring_open.patch``, a ``command`` fault in ``signoff/sera.toml``) must be reported as ``iso.gap``. Ring widths are measured with Euclidian metrics, so a ring narrowed only across an outer corner fails as well (``tests/cases/rings/ring_corner_notch.json``).
   * - R10
     - The fitted t_carry averages a rising and a falling stage, so a swapped rise and fall table moves it by only 2 to 5 % and passes.
     - low
     - t_carry is compared edge by edge with a bench that drives one slice between fixed neighbours, with a tolerance below half the rise-fall gap.
     - The ``chain_fit`` bench (``sera/chainfit.py``, doc/studies.rst, Carry chain) fits t_carry of each edge over the extracted arrays and divides it by the mean of the matching even and odd one-slice delays, each slice between real neighbours. The rows ``carry_fit_slices_low`` and ``carry_fit_slices_high`` hold the ratio within 0.95 to 1.05 at every corner (1.0002 to 1.0144). ``tests/test_chainfit.py`` shows that swapping the slices' edges moves the ratio from 1.0 to below 0.8 and above 1.25 where the edges differ as in this finding.
   * - R11
     - The macro block times its macro at a slow and a fast corner, but only typical and slow Liberty were to be written.
     - medium
     - The slices are characterised at all three corners before the macro block.
     - ``lib/sera_fast_1p32V_m40C.lib`` beside the typical and slow Liberty, and signoff's ``liberty`` and ``arcs`` at ``fast_1p32V_m40C`` for the three slices. The macro models come with ``model:rca8_timing``.
   * - R12
     - S of the even and odd slices in two-dimensional tables taken at the carry output's max_capacitance is about 19 ps slow against a re-simulation with a light carry load, past the 5% that arcs allows.
     - high
     - S of these slices gets three-dimensional tables indexed by the carry output's load.
     - S of the even and odd slices has three-dimensional tables (``related_output_pin``), whose index_3 is now the one point of R17. Signoff's ``arcs`` passes them at every corner, and its decks set the carry load from index_3. The ``handcheck`` rows ``s_at_carry_load`` (the table over a second simulation with CON at its max_capacitance) and ``s_carry_load_added`` (the delay that the carry load adds over 1 fF, table less a light simulation over the two simulations' difference) compare the table with a second simulation.
   * - R13
     - Characterisation of the release-one library at three corners needs 24 to 138 core-minutes against 25.
     - high
     - CI characterises every cell fully within 25 core-minutes by cutting simulated time, with the time per transient measured first.
     - The time per transient was measured first (0.19 to 0.25 s on the drawn slices at typ), then the characteriser was built around it. ``make liberty`` reports core-minutes per cell and corner (doc/characterisation.rst). For the seven logic cells, make liberty took 30.71 and 37.18 core-minutes and three clean-clone CI runs 33.93, 37.81 and 40.02 on the same decks, against the budget of 40, which stays pending (``review2:case3``).
   * - R14
     - The sweep's best sizing, 1.5/3.0 um a finger in two fingers, can't be drawn in the 7.56 um frame: the NMOS Activ comes within 0.16 um of the PMOS well (nmosi.c needs 0.39 um), and a 3.0 um PMOS finger runs into the VNW tap row.
     - medium
     - The frame exports its largest NMOS and PMOS finger widths, the sweep covers only finger counts that fit, and the frame check refuses a sizing past them.
     - ``Frame.finger_limits`` (1.48 um NMOS, 3.65 um PMOS) and ``Frame.check`` with a sizing, tested at each limit and just past it in ``tests/test_frame.py`` (``test_finger_limits``, ``test_sizing_against_the_frame``, and the two tests that raise one clearance at a time). The layout refuses an NMOS that reaches the gate contacts or a PMOS that reaches the VDD rail.
   * - R15
     - The chain figure (8-bit minus 4-bit, over 4) adds two rising and two falling stages for either input edge, so equal rise and fall come out of a chain whose edges differ, and a swapped edge in the measurement passes its test.
     - medium
     - Each stage is timed from its own crossings and reported by output edge. The known case is a chain of sg13g2_nor2_1 with one input low, checked edge by edge against a single-stage run, and t_carry is compared with a pair of real slices within 10%.
     - The chain bench (``sera/chain.py``, the ``[[bench]]`` ``chain`` of ``signoff/sera.toml``) and ``tests/test_chain.py``.
   * - R16
     - In a three-row block whose flow leaves one row's VNW strap unconnected, LVS still finds one VNW net through the NWell bands merged under the rails, and DRC's latch-up rule is met by the row's own taps, so routed passes while that row's ties sit on floating metal. A spacer missing its Metal3 strap passes the same way.
     - medium
     - A check of the project's own traces VNW and VPW through metal and vias only, from each block pin to every strap piece and tie contact, on the routed block and the arrays; a planted fault leaves one row's VNW strap unconnected.
     - The bias-net check (``sera/biascheck.py``, doc/biascheck.rst) with ``tests/test_biascheck.py``. Its cases in ``tests/cases/bias/`` place the built cells in flipped rows with the grids of the routed block. ``row_floating`` leaves one row's Via3s out and must name every cell of that row, ``spacer_no_strap`` removes the one-site spacer's Metal3 strap, ``via4_missing``, ``vpw_short_vnw`` and ``vnw_on_vdd`` cover a slice's VPW, the two nets meeting and VNW on a rail, and ``via3_touch`` against ``via3_overlap_0005`` sets the limit of a via that only touches its metal. ``make test`` runs the check on the routed block (doc/block.rst) after it is built, and any problem fails the run. The fault ``vnw_row_open`` leaves the Via3s of the lowest row out: signoff's ``routed`` item still passes on that block, and the check names every cell of the row (``bias.vnw``). Inside one cell the tie check (below) traces every tie to its strap through metal and vias only. The build runs the same check on each array, whose VPW is a bus of one pin a slice: every ``VPW[k]`` must reach its own slice and no other, and ``tests/test_arrays.py`` plants a short from ``VPW[0]`` to ``VPW[1]`` and an unlabelled ``VPW[2]`` strap, both of which it must report.

   * - R17
     - OpenSTA reads the related-output axis of a three-dimensional table at zero load, so with an index from 1 fF the even slice's A to S falling arc was timed at 362 ps where the table gives 564 ps at 20.4 fF, and S about 30% fast in a chain.
     - high
     - The third index holds one point, the carry output's max_capacitance. The block-timing bench compares OpenSTA with ngspice on the worst path to each of the adder's nine outputs, and a spec row holds the least ratio at 0.95 or more.
     - ``characterise.plan`` writes one carry load (``tests/test_characterise.py::test_related_output_index_is_the_carry_max_capacitance_alone``). Signoff's ``liberty`` (OpenSTA and Yosys read the files with no complaint) and ``arcs`` at every corner. The ``block_timing`` bench (doc/block.rst) and its row ``adder8_sta_never_fast``: the least ratio of OpenSTA over ngspice is 1.018, 1.005 and 1.017 at typ, slow and fast, where the two-point index gave 0.77. The pessimism of the single point is measured in doc/characterisation.rst. The row ``adder8_sta_pessimism`` passes at typ and slow (1.098 and 1.095) and stays pending at fast (1.110, s[1]).
   * - R18
     - The fitted t_carry of the alternating chain is the mean of its NMOS- and PMOS-driven stage edges, so a tolerance below half their gap fails a correct build, and a swapped edge moves the fit by the same amount.
     - high
     - t_carry is compared with the mean of the matching even and odd one-slice delays within 5%, and swapped edges are caught by the chain bench's per-output-edge stage figures.
     - The ``chain_fit`` bench (``sera/chainfit.py``, doc/studies.rst, Carry chain) with ``tests/test_chainfit.py``. Its rows ``carry_fit_error`` (at most 2%, 0.026 to 0.055% measured), ``carry_fit_slices_low`` and ``carry_fit_slices_high`` (0.95 to 1.05, 1.0002 to 1.0144 measured) pass at all three corners. The per-output-edge stage figures are those of R15.
   * - R19
     - The re-balanced budget added up to 110 core-minutes against 100, and a trim sample of seven chain runs came to 10.15 core-minutes against 10.
     - high
     - The budget adds up to 100 with a line for installs and unit tests (characterisation 40, sign-off 20, macro blocks 15), and a trim sample is held to six chain runs.
     - ``make test`` prints each step's time and ``python3 -m sera characterise`` its core-minutes (doc/characterisation.rst). The characterisation budget of the seven logic cells stays pending (``review2:case3``): make liberty took 30.71 and 37.18 core-minutes and three clean-clone CI runs 33.93, 37.81 and 40.02 on the same decks, against 40. A trim sample is held to six chain runs by count (``sera.trim.RUNS``, ``test_whole_sample_holds_to_its_run_budget``). 30 samples at typ took 9.28 ngspice core-minutes, 3.62 s a run against 2.9 s, and 10.03 core-minutes for the whole ``signoff sim``, so the trim budget stays pending (``budget:trim``).
   * - R20
     - Sizing the odd slice's sum stage for the last stage of the worst path slows every odd carry stage, because its gates hang on the carry net.
     - medium
     - The sum stage is not sized for the last stage, and the worst-path target is met through the generate slews and whatever else holds every chain row.
     - The sum pairs on the carry nets (6, 9 and 12) are at the least finger (0.30 um) in every slice, and the other four at 0.40/0.50 um (doc/cells.rst), whose sweep table gives the carry-stage cost of each sum sizing tried. The chain rows ``chain_stage_rise_typ`` and ``chain_stage_fall_typ`` (89.7 and 89.6 ps against 90) and their slow-corner rows (142.4 and 142.3 ps against 145) pass. The worst-path row ``adder8_sta_worst_typ`` is not met and stays pending.
   * - R21
     - A filler pass places only the spacer widths that its gaps need, so the routed block can lack a spacer width and any placement change can flip the ``routed`` item.
     - medium
     - One of each spacer is a fixed instance in the routed block's netlist.
     - ``routed`` items ``uses/sera_spacer_1``, ``uses/sera_spacer_2`` and ``uses/sera_spacer_4``. ``blocks/routed/routed.v`` holds ``spacer1``, ``spacer2`` and ``spacer4``, which ``blocks/routed/flow.tcl`` places FIRM in the first row before global placement, so each width is in the block whatever the gaps; ``filler_placement`` fills the rest.

Second review
-------------

A second review of the architecture worked three cases from the specification by reading alone. Each case was then run here where a drawn cell allowed it, and each held. The fix of case 1 is built. Case 3 is handled as R13 says, with every cell characterised in CI, and its budget is not held with margin: one run of five went 0.02 core-minutes over. The fix of case 2 is built as the bench ``trim``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 34 24

   * - Case
     - Finding
     - Fix
     - Covered by
   * - 1
     - In the even and odd slices the carry output also drives the sum stage, so the delay to S depends on the load on the carry output.
     - S is characterised at the heaviest permitted carry load, and that load is written as the max_capacitance of the carry output.
     - The fixes of R12 and R17: S tables at the carry output's max_capacitance, set for a routed jumper (doc/characterisation.rst). The bench ``even_s_carry_load`` measures the added S delay of the even slice when CON carries 100 fF rather than 1 fF (A rises, B = 1, CI = 0, S at 1 fF). With the generate pairs at the ripple pairs' size it is 305.7 ps at typ_1p20V_25C, 509.3 ps at slow_1p08V_125C and 207.7 ps at fast_1p32V_m40C (a whole ``signoff run signoff/sera.toml``), against 397, 667 and 263 ps on the first layout and 859, 1464 and 564 ps with generate pairs of 0.50/0.74 um. The spec row ``even_s_delay_carry_load`` prints it in every run and does not gate.
   * - 2
     - The trim range of the architecture reaches VPW = -0.3 V, which needs a negative supply that release one does not have.
     - The trim searches VPW from 0 to +0.3 V only, trims to the delay of the nominal chain biased at about +0.15 V, and keeps the limit of one third against the sigma at zero bias.
     - The bench ``trim`` bounds every VPW to 0 and +0.3 V and trims each sample to the array without mismatch at VPW = +0.15 V, simulated in the same command. The goals ``trim_rise_reduction`` and ``trim_fall_reduction`` hold the trimmed sigma to a third of the zero-bias sigma. Over seeds 1 to 30 at typ they were 0.0339 and 0.0376 (doc/studies.rst, Trim).
   * - 3
     - Full characterisation and the re-simulation of every table do not fit the CI budget.
     - CI re-simulates a fixed list of grid points, and the full tables are made before each release.
     - CI characterises every cell fully at every corner (``make test``), and ``[[rebuilt]]`` compares the fresh Liberty with the committed one. The budget is pending (``review2:case3``): for the seven logic cells make liberty took 30.71 and 37.18 core-minutes and three clean-clone CI runs 33.93, 37.81 and 40.02 on the same decks, against 40, with the outputs of the mirror slices and the half adder swept together and ``trtol=1.0`` (doc/characterisation.rst). Before the characteriser was built, one transient of the extracted mirror slice (``ngspice -b``, one thread, mos_tt, A ramping, S and CO loaded alike) took 0.57 s at 18.6 ps and 1 fF, 1.17 s at 0.3 ns and 30 fF and 4.17 s at 2.507 ns and 300 fF with a 20 ns window, each with about 0.4 s of model loading. At the heavy end of the grid a transient costs more than the 1.7 s that the budget assumes. These times were taken once and are not repeated in CI.

End cap in the signoff configuration
------------------------------------

Signoff's ``tap`` key would lay the end cap inside rows every 28 um, as well as at the row ends. Where two such end caps met across a shared rail at an offset of one site, the abutment check failed NW.b and NBL.b. The slices carry their own VNW and VPW ties, so a row needs no tap inside it. The end cap is therefore configured as signoff's ``endcap``, which closes each row.

Tie check
---------

Neither the kit's DRC deck nor LVS sees a tie that has no device on it, and layouts without the end cap's only Via2 or without the pSD over its substrate tie passed both. Every build therefore runs the tie check (``sera/tiecheck.py``) beside the ring check, and a cell that fails is not written under its own name. Activ that no GatPoly crosses is a tie. A tie in NWell must be n+ and reach the Metal3 shape labelled VNW, a tie in an iso p-well must be p+ and reach the Metal4 shape labelled VPW, and a tie outside NWell and off nBuLay must be p+ and reach the Metal1 shape labelled VSS, each through contacts, metal and vias only. A cell with NWell needs at least one VNW tie, and every iso p-well needs its own VPW tie. Problems carry the rule ids ``tie.vnw``, ``tie.vpw``, ``tie.sub`` and ``tie.well`` (tie Activ across a well edge), and ``tests/test_tiecheck.py`` covers each of them. The ``command`` faults ``endcap_vnw_via``, ``endcap_tie_psd`` and ``vpw_tap_tie`` must be reported as ``tie.vnw``, ``tie.sub`` and ``tie.vpw``. Because the build now refuses a VPW tap without contacts, the fault ``vpw_tap_contact``, which must still fail signoff's ``lvs``, also stops the build from acting on the tie check's finding, so that its layout reaches LVS.
