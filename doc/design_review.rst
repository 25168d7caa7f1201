=============
Design review
=============

This document is the project's record of how each finding of the design review of the library plan was answered, and which test or run shows the answer. The plan was changed for every finding. Where the covering test does not exist in this repository yet, the table says so, and the part it waits for stands in ``signoff/pending``. A second table answers the three cases of a second review of the plan. Later tables answer the findings of the third review of the plan and of the reviews of the built library, as each is repaired.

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
     - The characteriser's test ``test_leakage_holds_at_a_thousandth_of_gmin`` compares every leakage state of bu_dec2to4_1 at ss with a run at a floor a thousand times lower and requires 10%. At 1e-15 S the floor was several times the leakage of every decoder state at ss, so the ``[spice]`` options and the characteriser now share a floor of 1e-18 S, at which the test passes. The same comparison at 1e-15 S stays in the tests as ``test_leakage_at_the_former_floor``, a strict expected failure.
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

The third review read the plan's block flow for a user's netlist and its Liberty changes. Findings 13 to 15 concern the block flow and are answered with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 16
     - One supply table for the library cannot describe a level shifter. Its output's ``power_down_function`` taken from its own supply would name VDDH alone, although the output does not follow its input while VDDL is off, and a shifter that taps its own wells has no VPB, so a ``related_bias_pin`` to VPB on VDDL would name a pin that the cell lacks.
     - low
     - The supply table of the cell registry takes per-cell entries, and each signal pin may name its own rails. An output's ``power_down_function`` names every supply that feeds it. A supply's bias pin is written only where the cell has that pin, and a library entry whose bias pin the cell lacks is refused until the cell has an entry of its own.
     - ``tests/test_supplies.py`` writes the Liberty of a made-up shifter described in ``tests/cases/two_supply_cell.py`` with the library's writer and finds VDDH as a primary power pin, no bias pin on VDDL, VDDH as the output's power pin and ``(!VDDL + !VDDH + VSS)`` as its ``power_down_function``, and OpenSTA reads the file without a warning. The same file has the refusals.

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
