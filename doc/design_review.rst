=============
Design review
=============

This document is the project's record of how each finding of the design review of the library plan was answered, and which test or run shows the answer. The plan was changed for every finding. Where the covering test does not exist in this repository yet, the table says so, and the part it waits for stands in ``signoff/pending``. A second table answers the three cases of a second review of the plan. Later tables answer the findings of the third and fourth reviews of the plan and of the reviews of the built library, as each is repaired.

Findings of the design review
=============================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 1
     - A one-row level shifter with a VDDL cell in the flipped row above it. Because every cell's nwell crosses the VDDL rail into the next row, a VDDH well in that shared band joins the neighbour's VDDL well and shorts the two supplies. Pulling the VDDH well down by the kit's nwell spacing leaves too little height for the least pfet with its well enclosure.
     - high
     - The shifters are two rows tall on the site ``unitbu2``, with VSS on both outer edges and VDDL through the middle. The VDDH well fills the middle band and keeps the nwell spacing (nwell.2a) from every VDDL well to its left and right, and the shifter carries its own VDDL and VDDH taps. The template holds this well plan.
     - Tests of the template's shifter well plan in ``tests/test_template.py``. DRC and abutment of bu_lsup_1 and bu_lsup_4 beside every cell, and LVS of the routed block with VDDL cells above and below a shifter, are not built yet.
   * - 2
     - Every CI run. The view generators wrote into the committed folders, so CI replaced the committed views, and a rebuilt entry could only name the same files on both sides, which the sign-off tool refuses. A stale committed view could never be caught.
     - high
     - Generators write only under build/. ``make views`` alone copies views into the committed folders, and CI never runs it. The rebuilt entry pairs each committed folder with its copy under build/.
     - The rebuilt check of the sign-off run, which pairs lef/, lib/tt/, lib/ss/ and verilog/ with their copies under build/, and the planted fault ``tests/faults/stale_lef.sh``, which edits the committed bu_inv_1 LEF in a copy and must fail that check. No fault edits a committed Liberty or Verilog file yet.
   * - 3
     - Leakage of any cell at ss. The simulator's default conductance floor adds a junction current about fifty times the true off current, so leakage figures and the floating-input bench would measure the simulator rather than the cell.
     - medium
     - The characteriser and every sign-off simulation use the gmin of the ``[spice]`` options of the sign-off configuration, now 1e-18 S, a million times below the default. The plan's device table was taken again at a still lower floor. The inverter sizing study ran at 1e-15 S, as its section in the library reference states.
     - The characteriser's test ``test_leakage_holds_at_a_thousandth_of_gmin`` compares every leakage state of bu_dec2to4_1 at ss with a run at a floor a thousand times lower and requires 10%. At 1e-15 S the floor was several times the leakage of every decoder state at ss, so the ``[spice]`` options and the characteriser now share a floor of 1e-18 S, at which the test passes. A sign-off run that printed each leakage state at both floors gave 0.0711 fW at 1e-18 S against 2.305 fW at 1e-15 S for bu_dec2to4_1 with both inputs low at ss, and 0.1156 fW against 0.6142 fW for bu_inv_1 with A high. At tt the two floors differed by under 1% in every state that it printed. The same comparison at 1e-15 S stays in the tests as ``test_leakage_at_the_former_floor``, a listed miss.
   * - 4
     - The input capacitance of any pin that feeds a pass device, such as B of both decoders. Through an open transmission gate the pin sees the output load, so a figure taken at the middle load differs from the sign-off tool's figure at the lightest load by more than its tolerance.
     - medium
     - Liberty takes input capacitance at the lightest load, as the tool does. The datasheet also gives the middle-load figure, and the block compares static timing with the extracted simulation.
     - The arcs capacitance items of both decoders pass at tt and ss, with the Liberty figure taken at the lightest load. The datasheets with the middle-load figure, and the block's comparison of static timing with simulation, are not built yet.
   * - 5
     - A level shifter at ss whose pull-up is interrupted by a device driven from the VDDL side. Such a device still conducts with its gate at VDDL, so the input device would have to be impractically wide.
     - medium
     - Candidate shifters cut their pull-up only by feedback from the VDDH side, or limit it with a current mirror. The pull-up current left during a pull-down must be at most half the input device's current at ss.
     - The shifter topology study, which prints the remaining pull-up current of each candidate, and the logic check of both shifters at ss, are not built yet.
   * - 6
     - The supply margin of any cell at ss. The least VDDL at which a cell appears to work falls steadily as the simulation window grows, so the figure measured the bench and not the cell.
     - medium
     - A cell holds at a supply when every output settles within 10% of its rail within ten times the cell's own delay at the nominal VDDL and the same corner. Each figure is printed with its window.
     - Tests of the margin search, one just outside the window that must fail and one worked by hand, are not built yet.
   * - 7
     - The leakage and energy ratios of compare_cmos. The shared input drivers leak and switch enough to pull every ratio towards one, and the pfet_01v8 off current was missing from the device table.
     - medium
     - Each input passes through a 0 V source, and the figures count the decoder's own VDDL and the energy delivered into its inputs, not the drivers' supply. The pfet off current was added to the device table. The second review refines how input energy is counted (case 1 below).
     - ``tests/test_studies.py`` runs the bench's stimulus and drivers into capacitors of known size and compares the counted energy with C·V². Capacitors on the pins agree within 2%, and a capacitor charged by the side's own supply through an inverter within 5%. compare_cmos measures at tt, see the decoder studies.
   * - 8
     - The planted shifter fault that ties one cross-coupled gate to its own drain, when placed on the side that does not drive the output inverter. The result is a working current-mirror shifter, so the logic check passes and the fault is not caught.
     - medium
     - The fault ties the gate of the pull-up whose drain drives the output inverter, which must fail logic. The other side is a second fault, which must fail the leakage item of arcs or stand as a listed miss.
     - The faults lsup_output_pullup and lsup_other_pullup are not built yet and stand in ``signoff/pending``.
   * - 9
     - Power-up with VDDH up while VDDL is still at 0 V. Both pull-downs are off, the shifter's latch keeps whatever state the ramp leaves, and the isolation cells on VDDL cannot clamp it.
     - low
     - The lsup_powerup bench measures the output after the VDDH ramp and the time until it follows the input once VDDL is up. The datasheet states the supply order.
     - The lsup_powerup bench is not built yet.

The design review also found that the CI time budget closes on the plan's own figures, and that OpenROAD's tap placement keeps every point within half the tap pitch of a tap where rows share their wells. Neither led to a change.

Cases of the second review
==========================

Each case was checked with the shortest simulation that shows it, at device level, because neither the decoder nor the shifter was drawn when the cases were checked. The decks are ``benches/review/input_energy.sp`` and ``benches/review/input_device.sp``, run by ``benches/review/run.py`` with ngspice 45, the kit's combined models and gmin at 1e-15 S. Each rule is written into the description of its part, in the decoder studies for case 1 and in the library reference's section Parts not built yet for the others. A case stands in ``signoff/pending`` until its part is built and meets it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 22 14

   * - #
     - case
     - result of the run
     - rule
     - status
   * - 1
     - Energy measured at the input pins credits back load charge, which favours the pass-transistor decoder. With A = 1 and 2 fF on D3 of bu_dec2to4_1, taking B from 0 to 1 and back charges D3 through the transmission gate on the rise and returns the charge through B on the fall.
     - Holds, though the cancellation is partial. A transmission gate with an lvt nfet and a pfet_01v8, both 0.42 um, into 2 fF at tt takes 1.41 fC into B on the rise and returns 1.41 fC on the fall. The signed energy into B over the pair is 0.48 fJ, while VDDL times the charge of the rise is 0.71 fJ, so the signed sum misses a third of it. The gate loses more than the case assumed, because it conducts weakly near the rails at 0.5 V.
     - For each input pin, compare_cmos counts VDDL times the net charge into the pin over changes that leave the pin high, and counts or credits nothing over changes that leave it low.
     - built. ``tests/test_studies.py`` charges 20 fF through an open transmission gate from pin B and finds the counted energy within 10% of C·V² for each rise
   * - 2
     - A shifter topology with a permanent VDDH current would pass every row of the specification. A simple mirror shifter whose input device conducts while its gate is high draws that device's current from VDDH in one settled state.
     - Holds for the current that such a path would carry. An nfet_01v8 1 um wide with 0.5 V on its gate and 1.8 V on its drain carries 66.9 nA at tt, which is 120 nW from VDDH. The candidate topologies themselves are not drawn yet.
     - The topology study measures the VDDH current in both settled states at each corner and rejects any candidate with a static conducting path, against a limit near the off-state leakage.
     - not built yet, listed as library:review:lsup_static_current
   * - 3
     - The shifter's pull-up budget was set at the nominal VDDL, but the specification row lsup_least_vddl requires the cell to flip at a lower VDDL at ss.
     - Holds. The same device at ss and −40 °C carries 1.69 nA at 0.5 V gate drive and 0.296 nA at 0.45 V, 5.7 times less, so a pull-up sized against the 0.5 V current is too strong at the row's least VDDL.
     - The study applies the half-current budget at ss at the least VDDL of that row, and every mismatch sample must flip at the nominal VDDL at both tt and ss.
     - not built yet, listed as library:review:lsup_budget_at_045

Findings of the third review of the plan
========================================

The third review read the plan's block flow for a user's netlist and its Liberty changes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 13
     - A two-row shifter counted as a one-row cell of its width. Inner rows carry a tap every 64 sites at staggered places, so a pair of rows leaves at most 30 sites free in both rows. A 20-site shifter has fewer places than a count of rows gives, and a two-row cell of 31 sites or more has none at any core size.
     - high
     - The block step counts two-row cells on ``unitbu2`` row pairs with the taps of both rows, from a model of ``tapcell`` that a test compares with OpenROAD. It stops with a message when a cell is wider than the widest place of its height, 62 sites in one row and 30 in two.
     - ``test_places_of_a_two_row_cell_by_hand``, ``test_widest_place``, ``test_cell_with_no_place_at_any_size_fails`` and ``test_taps_where_tapcell_puts_them`` in ``tests/test_block.py``. The template test on bu_lsup_1 and bu_lsup_4 waits for those cells, which ``signoff/pending`` lists.
   * - 14
     - The core stops growing when places equal instances. Seven decoders at 0.7 utilisation failed detailed placement (DPL-0036).
     - medium
     - The core grows until every cell width has a spare place and the cells fill at most 90% of the free sites. Where detailed placement still fails, the step takes the next core and runs again, three times at most. Here an exact fit of seven decoders on 60 sites by 3 rows placed in one run, while six decoders failed on 40 sites by 5 rows with a spare place, so the retry stays.
     - ``test_exact_fit_is_not_enough``, ``test_fill_limit``, the seven-decoder case of ``test_decoders_alone_route_at_0_7``, ``test_failed_placement_routes_on_the_next_plan`` and the retry tests with a stand-in for OpenROAD, all in ``tests/test_block.py``.
   * - 15
     - Yosys writes constants as ``1'b0`` or an assign of ``1'h0``. OpenROAD links them as a net with no driver, and the gate on it floats, with an undefined output and crowbar current at 0.5 V.
     - medium
     - Until bu_conb_1 exists, the block step refuses a constant on a cell input or a port, and also a cell input that is not connected or whose net nothing drives.
     - The constant cases of ``test_netlist_that_would_float_a_gate_fails`` and ``test_constant_fails_before_any_cell_is_drawn`` in ``tests/test_block.py``. Tie cells inserted before sizing wait for bu_conb_1.
   * - 16
     - One supply table for the library cannot describe a level shifter. Its output's ``power_down_function`` taken from its own supply would name VDDH alone, although the output does not follow its input while VDDL is off, and a shifter that taps its own wells has no VPB, so a ``related_bias_pin`` to VPB on VDDL would name a pin that the cell lacks.
     - low
     - The supply table of the cell registry takes per-cell entries, and each signal pin may name its own rails. An output's ``power_down_function`` names every supply that feeds it. A supply's bias pin is written only where the cell has that pin, and a library entry whose bias pin the cell lacks is refused until the cell has an entry of its own.
     - ``tests/test_supplies.py`` writes the Liberty of a made-up shifter described in ``tests/cases/two_supply_cell.py`` with the library's writer and finds VDDH as a primary power pin, no bias pin on VDDL, VDDH as the output's power pin and ``(!VDDL + !VDDH + VSS)`` as its ``power_down_function``, and OpenSTA reads the file without a warning. The same file has the refusals.

Findings of the fourth review of the plan
=========================================

The fourth review read the plan's rule for pass-device inputs, a limit on every transmission-gate output at the load where a path driven by bu_inv_1 stays within 10% of ngspice, with a held-out path measurement.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 17
     - The DVL outputs D2 and I1, where A passes through one device, were left out of the plan's rule, and no load limit brings them within 10% of ngspice.
     - high
     - Every arc whose input reaches the output through a pass device is named in the cell registry, with its device and the edges that it passes, and every one is in the whole-path matrix. The isolation cells' pass arcs join it with those cells.
     - ``test_six_pass_arcs_with_their_devices`` and the matrix tests in ``tests/test_paths.py``.
   * - 18
     - A transmission-gate output's 10% limit is about one bu_inv_1 input, while each predecoder output of the release 0.3 block drives four bu_nor2_1 inputs, and with 8 fF behind the gate STA was 0.76 of ngspice at tt and 0.71 at ss.
     - high
     - The library states a method, the load behind the device counted twice with a limit of 8 fF, and its measured bounds over the matrix. Where it leaves a stage more than 5% early or more than 30% late, the path and corner stand in ``signoff/pending`` with the worst stage.
     - ``test_method_keeps_every_stage_within_bounds`` in ``tests/test_paths.py``, a listed miss for every path and corner. The release 0.3 block timed against its extracted simulation waits for that block.
   * - 19
     - A limit set at the middle slew fails at others, 0.88 at ss with the fastest slew and 1.13 to 1.20 late at tt with the slowest.
     - medium
     - The matrix covers every table slew at both corners, and the early and late bounds are judged apart.
     - ``test_just_past_either_bound_is_outside`` in ``tests/test_paths.py``, and ``test_method_keeps_every_stage_within_bounds``, a listed miss.
   * - 20
     - The remedy of adding the load behind the device to the input's net does not work on DVL outputs, because A's 50% crossing does not move with I1's load.
     - medium
     - The reference gives the measured error of the remedy and of the method for each kind of output and each edge.
     - The method ``behind_on_input`` in the matrix of ``tests/test_paths.py`` and ``make paths``.
   * - 21
     - Three of the five table loads lie above the limit, so the Verilog specify delays and the datasheet's middle-load figures would read a point that the limit forbids.
     - low
     - The Verilog delays are taken at the smaller of the middle load and the output's ``max_capacitance``. With the limit at 8 fF the middle load of 4 fF still applies, so the committed models and figures did not change.
     - ``test_delays_at_the_limit_below_the_middle_load``, ``test_delays_at_a_limit_on_an_index_load`` and ``test_delays_at_the_middle_load_below_the_limit`` in ``tests/test_verilog.py``.

Findings of the reviews of the built library
============================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 1
     - Internal power of the decoders in a power tool. Each output's ``internal_power`` group held the energy of the whole input edge, and OpenSTA adds the group of every output that toggles. With A low and B toggling in a decoder driven by two bu_inv_1, OpenSTA read 0.883 fJ of internal energy per period where ngspice of the extracted cells gave 0.436 fJ, so every decoder in a block was counted twice. Sign-off's arcs check passed all but two of those groups, and failed those two for another reason.
     - medium
     - The characteriser shares each edge's internal energy equally among the output groups that the edge switches.
     - ``test_decoder_internal_energy`` and ``test_design_energy`` in ``tests/test_power.py`` require OpenSTA to agree with ngspice within 5% on the decoder's internal energy and on the whole design. ``test_energy_is_shared_among_the_outputs_that_an_edge_switches`` in ``tests/test_characterise.py`` checks the share on a made-up cell whose edges switch one or two outputs.
   * - 2
     - Six or seven decoders alone at BLOCK_UTILISATION 0.7. The sizing checked only that one 18-site cell fits in a row, so every row between its end caps and taps held one decoder, one place short of the netlist, and detailed placement failed (DPL-0036).
     - high
     - The block step counts the places of every cell width between taps and end caps, as finding 14 of the third review describes.
     - ``test_decoders_alone_route_at_0_7`` routes both netlists at 0.7 in ``tests/test_block.py``.
   * - 3
     - A dense 60-cell block of decoders and inverters at 84.7% utilisation placed with three netlist seeds under the fixed target density of 0.6, and failed with one of them under the target of 0.05 above what the cells and taps fill. The script's comment said that the global placer refuses a lower target, but OpenROAD only warns (GPL-0302) and raises it.
     - medium
     - The target is 0.6 again, the comment is gone, and the library reference states the rule. A sweep here of the project's dense netlist with the former core sizing placed it up to utilisation 0.85 under the former target and up to 0.83 under the fixed one, so neither target places every netlist that the other does. With the core sizing of finding 2 and its retry, every utilisation from 0.50 to 0.95 placed.
     - ``test_dense_netlist_routes_where_the_fixed_target_placed_it`` routes the project's own dense netlist at 0.83 in ``tests/test_block.py``.
   * - 4
     - A netlist written by Yosys without ``-noattr``, or a module with a ``parameter`` declaration, was refused by the project's own Verilog reader, although OpenROAD reads both.
     - medium
     - Yosys reads the netlist against the library's models and writes the netlist that OpenROAD reads. What Yosys refuses stops the step with Yosys's message.
     - ``test_netlist_written_by_yosys_with_attributes_passes``, ``test_parameters_and_attributes_pass`` and ``test_netlist_that_yosys_refuses_fails_with_its_message`` in ``tests/test_block.py``.
   * - 5
     - BLOCK_UTILISATION given with BLOCK_SITES and BLOCK_ROWS. The sites and rows were dropped without a word.
     - low
     - The step stops with a message that names the variables.
     - ``test_size_settings_refused`` and ``test_conflicting_make_variables_stop_before_the_netlist_is_read`` in ``tests/test_block.py``.
   * - 6
     - A netlist error came only after every cell was drawn again, and a user's block replaced the library's own in build/block, so a later sign-off run without ``make block`` judged the user's block as the library's.
     - medium
     - The netlist is read and checked before the gds and lef steps. A netlist other than the library's block is built in build/block/TOP/, and the library reference says how a user checks it.
     - ``test_constant_fails_before_any_cell_is_drawn``, ``test_library_block_is_built_in_build_block``, ``test_user_block_is_built_in_a_folder_of_its_own`` and ``test_library_netlist_under_another_top_is_a_user_block`` in ``tests/test_block.py``.
   * - 7
     - Layout mutations of the built GDS that sign-off passes. The VDDL label of bu_dec2to4i_1 moved along its rail off its met1.pin square, and the VDDL met1.pin square of bu_fill_2 deleted with its label kept, pass drc, lvs, lef, abutment, pex and original, while a plain Magic extraction of the GDS then has no VDDL port.
     - medium
     - The generator refuses, before any file is written, a label that does not sit on a pin shape of its layer and a pin shape that holds no label or more than one. The row ``library:tool:pin_shape_off_drawing`` of ``signoff/pending`` states the class.
     - ``test_label_moved_off_its_pin_shape``, ``test_pin_shape_deleted_with_its_label_kept``, ``test_pin_shape_with_two_labels``, ``test_pin_shape_without_label`` and ``test_label_on_the_edge_of_its_pin_shape`` in ``tests/test_contacts.py``.
   * - 8
     - Each decoder drew 7 identical poly and li1 polygons twice, and bu_inv_1 one li1 polygon. A poly bar was written where the contact pad alone joined a single strip, and a pin rectangle was added again where it was already a shape of its net.
     - low
     - The router writes each shape once. The merged geometry of every layer is unchanged.
     - ``test_no_layer_holds_a_rectangle_twice`` in ``tests/test_generator.py``, and ``test_contact_pad_alone_joins_a_single_strip`` and ``test_pin_adds_li1_only_where_it_widens_its_net`` in ``tests/test_router.py``.
   * - 9
     - The library reference gave wall times of one machine, which no other machine reproduces, and the history of the gmin choice.
     - low
     - The reference gives neither. The gmin figures are in finding 3 of the design review above.
     - Not covered by a test.
   * - 10
     - A four-stage path through B to D1 and A to I3 with one bu_inv_1 input behind each gate was timed by OpenSTA at 0.92 to 1.11 of ngspice at every stage. Sign-off re-simulates single arcs from an ideal ramp, so no check timed a path.
     - medium
     - The project times a matrix of whole paths through every pass arc, driven by bu_inv_1, at every table slew, both edges and both corners, from one bu_inv_1 input behind the device to the output's limit, and reports each stage.
     - ``test_matrix_covers_every_arc_slew_load_edge_and_corner`` in ``tests/test_paths.py``. ``test_method_keeps_every_stage_within_bounds`` is a listed miss for every path and corner, as ``signoff/pending`` states.
   * - 11
     - The rising slew of I3 in that path was 0.75 of ngspice.
     - medium
     - A probe found the cause. With B high, I1 hangs on A through its nfet and returns its charge through A into A's driver, which holds A near VSS while the pfet gated by A pulls I3 up. The shape of a library cell's output edge closed only a small part of the gap, so the characteriser keeps the straight ramp and sign-off's waveform stays the default.
     - Listed misses: ``test_rising_slew_of_i3_beside_the_dvl_of_i1`` and ``test_arc_beside_a_pass_device_keeps_every_stage_within_bounds`` in ``tests/test_paths.py``, each held to its figures by a pinning test. The rows ``library:paths:i3_rising_slew_tt`` and ``_ss`` in ``signoff/pending`` state the gap and its cause.
   * - 12
     - The DVL outputs D2 and I1 with one bu_inv_1 input behind the device were 0.81 to 0.83 of ngspice at tt and 0.79 to 0.80 at ss at the stage after them.
     - high
     - Both DVL arcs are in the matrix, and the library's method counts the load behind the device twice.
     - The D2 and I1 cases of ``test_method_keeps_every_stage_within_bounds`` in ``tests/test_paths.py``, which stay listed misses.
   * - 13
     - A transmission-gate output stayed within 10% of ngspice at the middle slew only up to about 2.4 fF (I0) and 2.9 fF (D1) in total.
     - high
     - The limit on pass outputs is 8 fF and goes with the method, not alone.
     - ``test_pass_outputs_carry_the_limit`` in ``tests/test_paths.py``, and ``test_method_keeps_every_stage_within_bounds``, a listed miss.
   * - 14
     - D1 at that load with the fastest input slew was 0.88 of ngspice at ss.
     - medium
     - The matrix runs every table slew of each corner.
     - ``test_method_keeps_every_stage_within_bounds`` in ``tests/test_paths.py``, a listed miss.
   * - 15
     - I0 with 8 fF behind the gate, as in the predecoders of the release 0.3 block, was 0.76 of ngspice at tt and 0.71 at ss.
     - high
     - The matrix reaches 8 fF, the limit, and the method brings I0 within the bounds there.
     - Listed misses: the I0 cases of ``test_method_keeps_every_stage_within_bounds`` in ``tests/test_paths.py``, whose figures ``signoff/pending`` gives.
   * - 16
     - B to D1 with 25 fF behind the gate was 0.675 of ngspice at tt and 0.628 at ss over the whole path.
     - high
     - Pass outputs carry a limit of 8 fF, and a heavier load goes behind a buffer. The reference gives the error of timing 14 and 25 fF anyway.
     - The heavier loads of ``make paths``, whose ranges the library reference gives. Not covered by a test.
   * - 17
     - The load behind the gate added to the input's net with ``set_load`` gave 0.99 to 1.20 on a transmission gate at tt.
     - medium
     - The matrix times that remedy beside the method. It makes the driver's stage up to 2.50 late, so it is not the method.
     - The method ``behind_on_input`` of the matrix in ``tests/test_paths.py``, whose ranges the library reference gives.
   * - 18
     - The same remedy on I1 gave 0.87 to 0.89 on the edge that the device passes and 1.18 to 1.37 on the other edge at tt, and 0.80 to 0.81 at ss, because A's 50% crossing does not move with I1's load.
     - medium
     - The reference gives the error of both the remedy and the method for each kind of output and each edge.
     - The ranges by output edge of ``make paths``, from the same matrix as ``tests/test_paths.py``.
   * - 19
     - The library's method against its own limit. A ``set_load`` that doubles the load on a pass output's net made OpenSTA's capacitance check flag legal nets from 5.1 fF of real load, and its ``-violators`` form passed overruns below 1 fF. In OpenSTA 3.1.0 a ``set_load`` on a net takes the place of its SPEF parasitics, so with 8.60 fF of real load the net was timed at 4.19 fF, earlier than with no method, and the reference's claim that the load adds to SPEF rested on a test that set the load before the SPEF was read. Applied twice, the method doubled its own load. Sign-off's arcs check never judges the table columns that static timing reads under the method.
     - high
     - The library ships the method as the OpenSTA command ``bulvgen_pass_loads``, run after the last load is in place. It measures each pass net's real load of pins and wire, sets the net to twice that, keeps the loads it measured, and compares each real load with the limit itself. ``max_capacitance`` stays the real limit, and the row ``library:paths:method_columns`` of ``signoff/pending`` names the columns that sign-off does not judge.
     - ``tests/test_pass_loads.py`` at tt and ss: ``test_load_just_past_the_limit``, ``test_parasitics_read_before_the_command_count``, ``test_port_loads_count``, ``test_second_run_changes_no_load``, ``test_load_set_again_is_measured_again``, ``test_pass_output_inside_a_hierarchy``, ``test_every_pass_output_of_the_registry_and_no_other``, ``test_design_without_a_pass_output``, ``test_design_without_the_library_liberty_fails`` and ``test_unlinked_design_fails``. The whole-path matrix runs the command as the method.
   * - 20
     - A stage judged only on its arrival from the path's input. The delay of the stages ahead dilutes a late stage's own error, so one stage at 0.849 of ngspice showed as 0.941. The review table named strict expected failures as the tests that cover findings.
     - medium
     - The matrix judges each stage's own delay as well as its arrival, against the same bounds. Under the method that adds 332 figures outside to the 92 arrivals, and every path and corner now has one. The review table says "listed miss" where the covering test is a strict expected failure.
     - ``test_stage_delay_is_counted_from_the_stage_before``, ``test_pass_delay_outside_while_its_arrival_is_within`` and ``test_just_past_either_bound_is_outside`` in ``tests/test_paths.py``, and the listed misses of ``test_method_keeps_every_stage_within_bounds``.
   * - 21
     - Listed misses that are not held to their figures. A strict expected failure passes however far its figure drifts, each figure was typed in the test, ``signoff/pending`` and the reference, and one reason was the bare figure 0.805.
     - medium
     - One table of misses in ``tests/misses.py`` gives every expected failure's reason in the path and power tests. A pinning test holds each miss to its figure within 0.005, to its count of figures outside exactly and to the side of its bound, and a test compares the table with ``signoff/pending`` row by row. The reference gives no miss figure.
     - ``test_listed_path_miss_keeps_its_figures``, ``test_listed_miss_beside_a_pass_device_keeps_its_figures``, ``test_listed_miss_without_a_pass_device_keeps_its_figures`` and ``test_listed_slew_miss_keeps_its_figure`` in ``tests/test_paths.py``, ``test_listed_energy_miss_keeps_its_figure`` in ``tests/test_power.py``, and ``tests/test_misses.py``, which covers a figure just past the pin, a changed count, a miss that heals, one that crosses its bound and the pending rows.
   * - 22
     - Two failures without a row in ``signoff/pending``: the decoder's own energy in the power test, a strict expected failure, and sign-off's arcs energy item on the edge of B with A low, which removes C·V² for both D0 and D1 where the cell's supplies charge D0 alone, reads 0.3251 fJ against the characteriser's 0.45 fJ, and passes.
     - medium
     - ``signoff/pending`` gains ``library:power:decoder_energy`` and the tool row ``library:tool:energy_cv2_through_pass_device``, which names the stand-in check.
     - ``test_pending_rows_of_paths_and_power_are_listed_misses`` in ``tests/test_misses.py``, and ``test_transmission_gate_load_is_paid_by_the_input`` in ``tests/test_characterise.py`` for the tool row.
   * - 23
     - Figures in the reference from runs that were neither committed nor named: the block's utilisation sweep, three probe runs on the extracted cells, and the power table, which no test or command printed.
     - low
     - The sweep table and the probe figures left the reference. ``make power`` runs the power test's bench and prints its table, which the reference cites.
     - ``test_power_step_prints_a_row_for_each_figure`` in ``tests/test_power.py``. The removals are not covered by a test.
   * - 24
     - Parts of the matrix without a test. ``by_edge``, which takes a least and a greatest, ``stage_delays`` and ``report`` were never run on known values, and no test would catch the rise and fall capacitance of a pin written the wrong way round, because the only second check used B, whose two figures differ by 0.01%.
     - medium
     - Tests on made-up points, and a second simulation of the driver stage of A of bu_dec2to4_1, whose rise and fall capacitances differ by about 1 fF. It measures A's charge over each edge in a deck of its own and times bu_inv_1 into a capacitor of that size.
     - ``test_by_edge_takes_the_range_in_both_orders``, ``test_by_cell_keeps_each_measure_apart``, ``test_stage_delays_in_both_orders`` and ``test_report_of_a_small_matrix`` in ``tests/test_paths.py``, and ``tests/test_driver_stage.py``, whose swap test finds a Liberty with the two figures of A exchanged off by more than 4% at every edge and corner.
   * - 25
     - The reference and ``signoff/pending`` said OpenSTA's whole-design energy agrees with ngspice. It does with A low and B toggling, and falls over 5% short where the other input is high.
     - low
     - Both name the stimulus and the shortfall.
     - No test.
