Design review
=============

This table holds every finding of EMRIX design review, first round (sections Ordinary operation, Limits, errors and mode changes, and Budgets) the three cases of the second review, R2-1 to R2-3, the cases R3-1, R3-3, R3-4 and R3-6 of the review of the hdll twins and the second kit with R3-2 at the second kit, the findings of the review of the first landing from F1 on, and those of the review of the second landing whose parts are built, R4-1 to R4-5, E1 and E2, T1, found inside the table cells of the tt library, and T2, found on timed paths with fan-out. For each finding you find the test or run that covers it, or the row of ``signoff/pending`` that holds it while the part is not built yet. A test is named by its file and function, and a row by its key.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Finding
     - Case
     - Covered by
   * - O1
     - A falling A1 input of a221oi_1 at a mid-grid point gives receiver_capacitance1 of 1.68 fF over the 20 to 50% voltage window against 1.93 fF over the first half of the edge in time, which swaps every fall table.
     - As for L1.
   * - O2
     - When TE_B of ebufn_2 rises into a bare load, Z starts from its floating level instead of a rail and misses its 50% crossing, so the enable group has no measure.
     - As for L2.
   * - O3
     - The kit's load index for ebufn_2 Z begins 0.0027537 pF above the bare load, so a table written on the bare load reads 31% slow on a rise at 0.5 fF.
     - As for L3.
   * - O4
     - A template patch that moved the receiver thresholds gave no drift, because the thresholds were not in the deck.
     - As for L4.
   * - O5
     - A clkinv_8 fall at the largest load, reduced to knots that hold only the charge and the 50% crossing, leaves the 20 to 80% slew 5% off, so playback fails on slew at unseen points.
     - The knot rule bounds the charge and the 20, 50 and 80% crossings, covered by ``tests/test_ccs.py::test_knots_of_two_exponentials``, ``tests/test_ccs.py::test_knots_past_the_greedy_limit``, ``tests/test_ccs.py::test_knots_one_past_the_limit_of_the_placement`` and ``tests/test_ccs.py::test_bounds_of_a_reduced_vector``, and by the playback gate of ``python3 -m emrix playback --corner tt`` in ``make test``.
   * - L1
     - For a falling A of clkinv_8 at 0.28 ns and 20 fF, windows picked by threshold name give receiver_capacitance1_fall the second half of the edge (13.9 fF against 21.7 fF measured), which plants a swap in every fall table.
     - The windows run in time order on each edge, as ``.measure`` lines in ``arc.sp``. Covered by the hand-computed edges of ``tests/test_receiver.py``, by the receiver proof of ``python3 -m emrix receivers --corner tt`` against ``receiver_charge.sp``, and by the ``receiver_swap`` fault of ``signoff/emrix.toml``.
   * - L2
     - With its driver off, ebufn_2 Z floats to 1.35 V with A high or 0.45 V with A low, so enable edges never cross 50% and a disable into a bare capacitor never moves.
     - Enable decks start Z at the opposite rail by ``.ic``, covered by ``tests/test_three_state.py::test_enable_deck_starts_at_opposite_rail`` and ``tests/test_three_state.py::test_enable_point_against_hand_set_deck``. Disable decks hold Z at the opposite rail with an ideal source and time the current that the driver sends into it, as F1 describes, so a released output needs no move at all.
   * - L3
     - OpenSTA adds C_Z of 2.75 fF to the net of ebufn_2 Z, so tables indexed by the bare load read 3.25 fF at a 0.5 fF load and run 2.75 fF past their last index at max_capacitance.
     - Every Z index is written as the deck load plus C_Z, covered by ``tests/test_three_state.py::test_add_pin_capacitance_offsets_every_table`` and ``tests/test_three_state.py::test_written_z_load_index_is_bare_grid_plus_capacitance``. The Z tables are compared with ngspice at the index less C_Z by ``tests/test_three_state.py::test_ebufn_2_arcs_against_separate_runs``, which stands in for signoff's arcs check under the ``tool:`` rows of ``signoff/pending``. ``limits.derive`` subtracts C_Z from the index and lint adds the pin's capacitance to the limit, covered by ``tests/test_limits.py``, ``tests/test_lint.py`` and the OpenSTA check of ``sta/max_capacitance.tcl`` in ``tests/test_sta_limits.py``.
   * - L4
     - A planted receiver-threshold patch showed no drift, because the thresholds lived only in Python and the proof deck and both sides of the bench read one template folder.
     - The receiver windows are ``.measure`` lines of the ``arc.sp`` template, so a template change moves the tables. Each bench configuration names its own template folder. The ``template_thresholds`` fault of ``signoff/emrix.toml`` moves the window thresholds in ``arc.sp``, and the bench of the patched folder against the shipped one must report receiver_capacitance1 and receiver_capacitance2 beyond the option bound. ``tests/test_bench.py::test_template_fault_moves_receiver_tables_only`` requires that delay, slew and output_current stay within it.
   * - L5
     - Copying the model tree for the cache proof changes the .lib path in every deck, so every deck misses with no byte changed and a key blind to file content still passes.
     - The cache key is covered by ``tests/test_runs.py::test_included_files_follow_sections``, ``tests/test_runs.py::test_key_changes_two_levels_down`` and ``tests/test_runs.py::test_key_unchanged_for_other_section``. ``python3 -m emrix cache-proof`` in ``make bench`` copies every file that a model section reads into a fresh tree with a fresh cache and counts hits and misses from the cache for the three cases, as ``reports/cache_proof.md`` gives. Covered also by ``tests/test_cache.py::test_hits_and_misses_of_the_three_cases`` and ``tests/test_cache.py::test_section_follows_two_levels_up``.
   * - B1
     - One CI run would characterise the six tt cells seven times over, about 100 minutes on 2 cores.
     - ``.ci/run`` fails when ``make test`` runs past 55 minutes, and ``reports/library_hd_tt.md`` gives the core-seconds of the tt characterisation. ``make bench`` runs the bench and the cache proof on the fixed sample of clkinv_8 and ebufn_2 on a 3 by 3 grid, and ``reports/ci_budget.md`` gives the core-seconds of each of its steps.
   * - B2
     - Full wrdata output of seven runs fills 2 to 4 GB, and past 3 GB signoff's fault copies leave out files over 1 MB, so every deck misses there.
     - ``make test``, which ``.ci/run`` calls, fails when ``build/`` passes 1 GB. The bench writes its two libraries and a CSV of the compared points, with no waveforms, into ``build/bench/``.
   * - B3
     - In the last slew interval of a221oi_1, bilinear delay error reaches 4.6% at small loads and a plain 20-knot reduction adds more, so playback at unseen points there passes 5%.
     - ``configs/tt.toml`` adds the slew points 0.45 and 1.0 ns to every cell, load points to clkinv_8, and load points in the three smallest load intervals of a221oi_1, where the delay of its C1 arcs above 1 ns bends in load as much as in slew. signoff's arcs check judges each NLDM table between grid points, and the playback gate of ``python3 -m emrix playback --corner tt`` judges the vectors at unseen points, one in each last interval. ``tests/test_ccs.py::test_knots_of_two_exponentials`` covers the knot rule. Groups whose vectors still miss are written without them and listed in ``signoff/pending``.
   * - R2-1
     - The bench can't compare two versions of a model file, because both configurations load the single kit root.
     - A configuration's ``[kit]`` table may set ``root``, so that a candidate reads a copied kit with an edited model file. Covered by ``tests/test_bench.py::test_sample_names_another_kit_root`` and by the cache proof.
   * - R2-2
     - The CCS currents of a pin with its own capacitance, such as ebufn_2 Z, lack the charge of C_Z that their total_output_net_capacitance index includes, so each vector must be scaled by (deck load + C_Z) / deck load, and playback and the charge check must use the written index as their capacitor.
     - ``model.add_vectors`` scales the current of ebufn_2 Z by (deck load + C_Z) / deck load, and playback and the charge check take the written index as their capacitor. Covered by the charge check and the three_state_enable and ebufn_2 combinational points of the playback gate, and by ``tests/test_ccs.py::test_charge_against_a_hand_calculation``.
   * - R2-3
     - The slew index of receiver_capacitance1 can end below those of the other tables, so max_transition must include it.
     - ``limits.derive`` takes max_transition over receiver_capacitance1 as well as every other kind, covered by ``tests/test_limits.py``. The issue that filed the limit tests asked that receiver_capacitance1 not limit max_transition; the project follows the second review and the requirements, which take every table kind.
   * - R3-1
     - The hdll headers give slew_derate_from_library 0.75 with 20 and 80% thresholds. A ramp whose 0 to 100% time is the index over 0.6 drives a 20 to 80% time of the whole index instead of 0.75 of it, and hdll clkinv_8 at 21.9 fF read 13% (fall) and 17% (rise) slow. Playback's direct runs use the same ramp, so only a second simulation sees it.
     - Every deck's ramp runs from 0 to 100% in the index times the derate over the threshold span, and a written slew is the measured 20 to 80% time over the derate. ``tests/test_hdll.py::test_input_ramp_on_paper``, ``tests/test_hdll.py::test_proof_decks_take_the_same_ramp`` and ``tests/test_hdll.py::test_written_output_slew_on_paper`` check one point worked on paper with derate 0.75: a 0.25 ns ramp for index 0.2 ns, and 0.12 ns written for 0.09 ns measured. signoff's arcs check, which simulates with the library's thresholds and derate, passes every hdll table of the full tt run except those of ebufn_2 Z (``signoff run signoff/emrix_hdll_full.toml``, 262 of 278 items), and runs on the CI sample in ``make hdll``. ``reports/twins_hdll_tt.md`` compares hd and hdll at equal 20 to 80% input times and gives slews as 20 to 80% times, with one figure checked by hand in ``tests/test_report_twins.py::test_one_twin_figure_by_hand``.
   * - R3-3
     - CI ran signoff on ``signoff/emrix.toml`` alone while it built more libraries, so a wrong hdll library would pass CI.
     - ``make test`` runs ``make hdll`` and ``make hdll-corners``. They write the hdll samples at tt and ff, run their playback, receiver and lint proofs, run ``signoff run signoff/emrix_hdll.toml`` and ``signoff run signoff/emrix_hdll_corners.toml`` whole, and fail unless each verdict is SIGNOFF PASS or SIGNOFF OPEN. Each step prints its core-seconds, and ``reports/ci_budget.md`` gives them for the run it names.
   * - R3-4
     - The CDL cards carry sa=0.265, sb=0.265 and sd=0.28, which the combined models' stress terms read. Dropping them moves an nfet_01v8 card of w=0.42 and l=0.15 from 176 uA to 185 uA, and a width test against an hd card would then report that difference as a scale error.
     - ``emrix/cdl.py`` keeps every parameter of each card. ``tests/test_cdl.py`` runs one device each: ``test_multiplier_equals_repeated_cards`` (m=8 against eight cards, 1411.43 uA both), ``test_width_notation_meets_the_model_scale`` (an hd card and a CDL card that differ only in the notation of w and l, 185.37 uA both) and ``test_stress_parameters_reach_the_model`` (176.43 uA with sa, sb and sd against 185.37 uA without). ``test_twin_keeps_every_parameter`` checks every card of the five twins, and ``test_converted_cell_against_signoff_netlist`` compares clkinv_8 and ebufn_2 with the netlists that signoff simulated for them, kept in ``tests/fixtures/signoff_hdll/``.
   * - R3-6
     - A library written to ``build/lib/tt/`` beside the hd one would be read by a corner glob, so each signoff configuration would judge the other's library.
     - Each library is written under ``build/lib/LIBRARY/NAME/``, and its proofs under ``build/playback/LIBRARY/NAME/`` and ``build/receiver/LIBRARY/NAME/``. ``signoff/emrix.toml``, ``signoff/emrix_hdll.toml`` and ``signoff/emrix_hdll_full.toml`` each name one library file and exactly its cells, and signoff's liberty check passes on each. Covered by ``tests/test_config.py::test_proof_reads_own_folder``, ``tests/test_config.py::test_sample_takes_grid_of_base`` and ``tests/test_hdll.py::test_signoff_configuration_names_its_library``, which requires of each signoff configuration the kit of its run, the run's one written file and exactly its cells.
   * - F1
     - The three_state_disable tables of hd ebufn_2 timed the fixture of L2 and not the cell. With 100 kOhm to the opposite rail and a 10% move of Z, the delay grew with the load capacitor as about 0.105 R C. Run against that deck, ``tests/test_three_state.py::test_disable_delay_is_flat_in_load`` gave 99.2 ps for A low at slew 0.01 ns and the smallest bare load of 0.5 fF, and 1450.6 ps at the largest of 125.4 fF. The kit's shipped tt table stays near 47 ps over all its loads at that slew. Signoff does not simulate disable arcs, so no check saw it.
     - The disable deck holds Z at the rail opposite its driven level with an ideal source behind a zero-volt probe. The delay runs from TE_B crossing 50% to the point where the current through the probe has fallen to 10% of its steady value before the edge. This criterion was kept because the circuit holds no resistor or capacitor that could set the delay, so no fixture setting exists to choose. A pull fixture timed by a move of Z instead depends on its resistor. The tables keep the kit's slew by load form and come out flat in load, with scalar transitions and no output_current vectors. ``python3 -m emrix characterize --corner tt`` writes 30.0 ps at slew 0.01 ns and 55.1 ps at 1.5 ns for A low. ``tests/test_three_state.py::test_disable_delay_is_flat_in_load`` runs the product's disable deck at the smallest and the largest load of slew 0.01 ns and requires them to agree within 5% or 2 ps, which the 100 kOhm deck misses. ``tests/test_three_state.py::test_disable_points_against_a_stiff_pull`` compares one point of each disable group with a second deck that pulls Z through 100 Ohm and times the drop across the pull back to 10% of its driven value, within 5% or 2 ps. It also requires that twice and half the written value and the other group's value miss. The independent receiver deck holds Z with the same source, covered by ``tests/test_receiver.py::test_three_state_decks`` and the receiver proof of ``python3 -m emrix receivers --corner tt``. The tt report sets each disable group beside the kit's table per slew with the ratio, covered by ``tests/test_disable_report.py``. The kit's criterion is not known, so the ratio is a report and not a gate.
   * - F2
     - A Liberty file whose tables give no index_1 or index_2 of their own and take them from their lu_table_template, as the format allows, stopped ``python3 -m emrix lint`` with exit status 2 and "no index_1", although OpenSTA reads it with no warning. Five parts of EMRIX parsed Liberty on their own and none took an index from a template. The written library had the converse gap: its templates carried no index, and ABC's Liberty reader stops with a segmentation fault on such templates.
     - One reader, ``emrix/reader.py``, reads Liberty for lint, the CCS and receiver proofs, the timed paths, the mapping, the report scripts and the tests. It takes each missing index from the table's template, axis by axis. Covered by ``tests/test_reader.py::test_tables_take_their_indexes_from_the_template`` (a 2-D timing table and a 1-D pin receiver table), ``tests/test_reader.py::test_own_index_overrides_one_axis_only``, ``tests/test_reader.py::test_refuses_missing_and_garbled_input`` (no index anywhere and a garbled file, both must fail) and ``tests/test_reader.py::test_header_units_and_defaults`` (a library in femtofarads). Lint on the same cases, each with a limit just past its index, is covered by ``tests/test_lint.py::test_template_indexes``, ``tests/test_lint.py::test_own_index_overrides_one_axis``, ``tests/test_lint.py::test_library_units_stay`` and ``tests/test_lint.py::test_garbled_library``, and OpenSTA's reading of the cases by ``tests/test_lint.py::test_opensta_reads_the_template_cases``. The writer gives each template the indexes of its tables, one template for each distinct set, covered by ``tests/test_templates.py``, which reads the written library, the sample and a three-cell case with ``yosys-abc`` and OpenSTA and shows the fault on the case with the template indexes taken out.
   * - F3
     - The sky130A kit's ngspice initialisation file ``libs.tech/ngspice/spinit`` sets the compatibility mode ``hsa``, and signoff runs its decks with it while EMRIX's runs did not. ngspice takes that mode only from an initialisation file read before the deck, so a ``pre_set`` or ``.option`` line in a deck leaves it unchanged. Run in plain ngspice, signoff's own deck for hdll clkinv_8 at ss gives the table's 731.8 ps, and with the mode it gives signoff's 792.1 ps, so the rising outputs of the ss libraries missed signoff's arcs check by 5 to 11%.
     - Each kit file names its initialisation file with ``ngspice_init``. ``Kit.model_lines`` adds a comment line naming it to every deck that takes its model lines, ``emrix/runs.py`` writes the file's text as ``.spiceinit`` into the run folder where ngspice starts, points ``SPICE_USERINIT_DIR`` there and writes a comment-only file for a kit without one, so a ``.spiceinit`` in the home folder never reaches a run. The text is part of each run's cache key. ``tests/spice.py`` gives the hand-set second-simulation decks the same file. Covered by ``tests/test_spiceinit.py``, which reads ``$ngbehavior`` back from runs with and without the kit's file and with a ``.spiceinit`` in HOME, checks that the key follows the file's text alone, fails a kit or deck that names an absent file, and runs a pfet_01v8_hvt of l=0.18, as in the hdll cells, at ss in both modes, whose drain current differs by 6.7%. The chain decks of ``python3 -m emrix paths`` take the same model lines and so the same file.
   * - R3-2 (sg13g2)
     - A three-state output's vectors that hold only the deck load's current fall short of the charge of their index. At the smallest point of sg13g2_ebufn_2 Z, a deck load of 1 fF beside a C_Z of about 5.5 fF, they would deliver 85% less than the index needs.
     - ``model.add_vectors`` scales the current of every pin with its own capacitance by (deck load + C_Z) / deck load in this kit as in sky130, and the kit reader takes the bare load grid of sg13g2_ebufn_2 Z from min_capacitance, since the kit writes even its internal_power index as load plus pin capacitance. Covered by ``tests/test_ihp_library.py::test_ebufn_2_smallest_load_delivers_the_whole_index``, which checks the charge of both vectors at the smallest index (6.48 fF) against the index times VDD and plays them as they stand into that index against a direct run at 1 fF, by ``tests/test_ihp.py::test_three_state_grid_is_bare``, and by the charge check and playback of ``python3 -m emrix playback`` in ``make ihp``. The figures of the full typ run stand in ``reports/library_sg13g2_typ.md``.
   * - R4-4
     - The decks bounded the time step by the input alone, slew/50 and at most 10 ps, so an output edge of 30 ps after a 1.5 ns input got about three steps. Halving every step moved ten output_current vectors of fa_2 SUM by 5.0% to 9.95% of their 20 to 80% time, NLDM slew by up to 4.35% and delay by 1.55%. ngspice's trtol did not help alone: at its default of 10 fC, chgtol exceeds the whole charge of a femtofarad node, and trtol=1 gave the same 271 time points as the default at fa_2 SUM from B, slew 1.5 ns and 1.44 fF. A fixed step of 1/50 of the output edge over the whole window would take at least 4,170 time points there.
     - Every template that times or samples an output (arc, enable, disable, receiver, three-state capacitance and chain) sets ``trtol=0.1`` and ``chgtol=1e-16`` on its ``.option`` line, and keeps the step bounded by the input ramp and by 10 ps. ``max_step_scale`` halves the bounds and quarters trtol, since the step that the trapezoidal rule's error allows grows with the square root of trtol. trtol 0.3 and 0.1 cost the same within 2% (767 and 782 core-seconds of ngspice for the tt run, side by side), so 0.1 was taken, which lies further under the bound. Once the decks converged, the vectors still moved by up to 6.2% of their 20 to 80% time while the full waveforms moved 0.6%, because a crossing held to 0.5% of its time after the input could move 2.5 ps at a slow input. The 20 and 80% crossings are now held to 0.5% of their span from the 50% crossing, covered by ``tests/test_ccs.py::test_bounds_of_a_reduced_vector``. The maxstep bench of the six cells, ``reports/bench_maxstep.md`` at commit d8b523b, passes with delay within 0.25%, slew 0.63%, output_current 1.66% and the receiver tables 0.72%, and ``make bench`` runs its CI sample. ``reports/convergence.md``, from ``python3 -m emrix report convergence`` at the ten worst points of that bench and the middle of each cell's grid, gives at most 1.66% at half and 1.53% at a quarter of the step, and the core-seconds of ``make test`` before and after: 913 and 962 for the tt run, side by side. The templates, the step scale and the vector timing are covered by ``tests/test_convergence.py``.
   * - R4-5
     - The bench read the tables of ebufn_2 Z on their written load index, which is the deck load plus C_Z of each run. C_Z differs by corner (2.754 fF at tt and 2.605 fF at ss in the kit), so on the tt to ss candidate the largest tt index lies 0.15 fF past the last ss index. A lookup there either failed or, since the bench allowed 2% of the last interval past each end, extrapolated. The twin report at equal input times likewise ran past the last slew point of hdll.
     - The one lookup, ``Table.at`` of ``emrix/reader.py``, refuses any point outside its table on any axis and never extrapolates, and each caller counts and names such points. The bench compares the tables of a pin with its own capacitance on the deck grid, the index less that run's C_Z on each side, and reports C_Z's move as that pin's capacitance drift, with both values in its report. It reads deck loads that agree within the written digits of the index and of C_Z as equal. A baseline point outside the candidate's table is counted, named in the report and not compared, and it fails an option candidate, whose bound cannot be judged there. The timed-path check reports a report_dcalc point outside its printed excerpt as a finding of its chain. The lookup is covered by ``tests/test_reader.py::test_lookup_at_each_end_of_each_axis``, which looks up just inside and just past both ends of the slew and the load axis of a table whose corners all differ, against values by hand. The bench is covered by ``tests/test_bench.py::test_unequal_own_capacitance_compares_equal_deck_loads`` (C_Z of 2.754 and 2.605 fF in both orders, equal deck loads and a C_Z drift of -5.41% and +5.72%), ``tests/test_bench.py::test_baseline_point_just_outside_is_counted_and_named`` (each end of each axis), ``tests/test_bench.py::test_point_within_the_written_digits_of_an_end_is_compared``, ``tests/test_bench.py::test_index_less_own_capacitance_must_stay_positive`` and ``tests/test_bench.py::test_interpolation_off_the_grid``. The internal_power tables of such a pin are compared on the deck grid in the same way, covered by ``tests/test_bench.py::test_unequal_own_capacitance_compares_power_on_deck_loads``. The timed-path finding is covered by ``tests/test_paths.py::test_bilinear_off_grid``, ``tests/test_paths.py::test_dcalc_point_outside_its_excerpt_is_a_finding`` and ``tests/test_paths.py::test_sdf_arc_against_report_dcalc``. ``tests/test_liberty_readers.py::test_no_file_parses_liberty_itself`` names every module, script and test that parses Liberty outside the reader.
   * - E1
     - sg13g2_ebufn_2 at typ, TE_B falling with A high at slew 1.574 ns into 6.797 fF, enabled in 85.5 ps from the DC state that ``.ic`` gives and in 73.8 ps when the cell had driven Z high, was disabled and Z was pulled low 1.5 ns before the edge, as signoff's deck does. The node between the stacked output devices keeps the earlier drive. The 'tool:' rows on ebufn_2 Z named only the load that signoff runs as the index, so they hid 11 to 14 ps, and at most corners no own check compared the Z tables with ngspice.
     - ``emrix/decks/enable_driven.sp`` prepares Z the driven way, and ``python3 -m emrix report enable`` times every enable group of the twelve libraries with a three-state cell under both preparations at every slew and two loads (``reports/enable.md``). The tables keep the DC state, which is the slower for delay at every point. The driven preparation gives a larger slew past 5% or 2 ps at 110 values, all at the smallest load, which ``signoff/pending`` lists under ``next:three_state:enable_slew``. The 'tool:' rows of each corner name both causes with their measured size. ``emrix/standin.py`` compares the A and enable tables of Z with ngspice at the index less C_Z at a grid point and a point between points, covered by ``tests/test_standin.py::test_z_tables_against_ngspice`` on the tt library and every CI sample, and by the stand-in section of each corner report on the full corners. The driven deck is compared with a hand-set deck by ``tests/test_enable.py::test_driven_preparation_against_hand_set_deck`` (74.31 against 74.32 ps, where the DC preparation gives 85.96 ps), and the DC preparation with the written table by ``tests/test_enable.py::test_dc_preparation_repeats_the_written_table``.
   * - E2
     - The plain netlists carry no junction areas or perimeters, so the hd library runs fast of the kit's by 19.4% at tt and 27.5% at ss in the kit median. A C-only extraction of the kit's layouts gives 5.0% and 16.2%. At ss the combined model set runs 22.9% fast on falling delays where the older model set of libs.tech/ngspice runs 9.5% fast.
     - The extracted view, ``view = "extracted"`` with ``emrix extract``, writes the hd and hdll libraries at tt, ss and ff from Magic's C-only netlists of the kit's layouts and signs them off against the 10% bound: ``signoff/emrix_extracted_full.toml`` and ``signoff/emrix_hdll_extracted_full.toml`` in ``make full``, and the clkinv_8 samples in ``make extracted`` and ``make hdll-extracted``. ``reports/extraction_hd.md``, from ``python3 -m emrix report extraction``, sets the kit error of the plain and the extracted hd libraries side by side at each corner, by arc class and by cell. The ss and ff corners of the extracted view stay in ``signoff/pending`` with their measured medians. The model-set study of ``make model-sets`` writes the same cells with the older model set, benches them against the combined set and sets both kit medians side by side in ``reports/model_sets.md``. The extraction is covered by ``tests/test_extract.py`` and ``tests/test_extract_hdll.py``, the study's report by ``tests/test_model_sets.py``.
   * - R4-1
     - The disable deck holds ebufn_2 Z at the rail opposite its driven level with an ideal source, so with A high at slew 1.5 ns VPWR drives at least 92 uA into that source until the driver lets go. Its window holds at least 0.21 pJ against the kit's TE_B energy of 0.023 pJ.
     - The energy of a three_state_disable group comes from ``emrix/decks/disable_power.sp``, in which Z drives a bare load capacitor up to the edge and floats on it after, so that no fixture draws current through the driver. ``model.check_driven`` requires that Z start at its driven rail. ``tests/test_power.py::test_disable_energy_against_floating_load_run`` compares the written energy at the least load and at the fastest and slowest slew with a hand-set floating-load deck in ``tests/cases/``, within 5%. With A high the library gave -5.757 and -5.767 fJ against -5.724 and -5.771 fJ, and with A low -6.120 and -5.709 fJ against -6.104 and -5.709 fJ. The same pipeline on a copy of the template that holds Z with a source misses by more than 5% at both slews in both states and fails the test. With A high the copy gave -2.85 fJ at 0.01 ns and 142.5 fJ at 1.5 ns, and with A low -8.29 and -7.65 fJ.
   * - R4-2
     - A run of clkinv_8 with Y rising into 1.38154 pF ends when Y is within 1% of VDD, so subtracting the whole C VDD squared from the supply energy of the window takes 44.8 fJ too much, more than the kit's whole internal energy of 20.9 fJ at that point.
     - The arc and enable decks integrate the current through the load's probe over the same window as the supply currents, and ``measure.load_energy`` subtracts VDD times that charge where the output rises. ``tests/test_power.py::test_internal_energy_against_a_long_run`` compares the written rise energy at the largest load with a hand-set deck run until Y is within 0.01% of VDD, in which the load's energy comes from its voltage. The library gave 51.95 fJ against 51.62 fJ (+0.63%), and the product's window less the whole C VDD squared gives 7.18 fJ, which misses. ``tests/test_power.py::test_rise_energy_against_hand_calculation`` compares the supply energy of that rise beyond leakage with C VDD squared, 4483.4 against 4476.2 fJ. ``tests/test_power.py::test_swapped_edges_fail_the_sense_check`` requires that a table whose rise and fall energies are swapped fail the sense check of ``measure.check_sense``.
   * - R4-3
     - The C-only netlists and an RC candidate of nor3b_4 share the layout, the technology files and Magic's version, so a key of those alone would serve one cached netlist to both modes, and an edit of the extraction script would reuse every netlist.
     - ``extract.netlist_key`` hashes the layout's bytes, the script as Magic runs it with the cell and the mode, the mode, the magicrc with every file it sources and Magic's version, and each mode writes into its own folder under ``build/extracted``. Covered by ``tests/test_extract.py::test_key_holds_every_input``, which changes one byte of each input in turn and gets a key of its own for each, and by ``tests/test_extract.py::test_cache_and_deck_keys`` and ``tests/test_extract_hdll.py::test_cache_and_deck_keys``, where a layout byte, a script line and the other mode each extract afresh and move the deck key.
   * - T1
     - Bilinear lookup between tt grid points missed direct runs where delay or receiver_capacitance2 bends, clkinv_8 cell_fall by -8.6%.
     - Added tt grid points, ``python3 -m emrix survey`` at every table cell's middle, ``tests/test_table_cells.py``.
   * - T2
     - rise_capacitance and fall_capacitance held the full-swing charge, so paths driving clkinv_8 inputs missed 10%, pi_fanout by +14.92%.
     - Both hold receiver_capacitance1 at the pin charge point, ``tests/test_pin_capacitance.py``, ``tests/test_second_simulation.py``, chains ``fanout`` and ``pi_fanout``.
