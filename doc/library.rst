=========================
bulvgen library reference
=========================

bulvgen is a SKY130 standard-cell library for near-threshold logic. Its cells run from a low supply VDDL and sit beside a domain on a high supply VDDH, which only the level shifters use. Every cell is drawn by a Python generator from the project's own device primitives on one fixed row template, and its schematic is written by hand apart from the layout, so that LVS compares two independent descriptions.

.. list-table:: Supplies
   :header-rows: 1
   :widths: 15 15 70

   * - net
     - nominal
     - use
   * - VDDL
     - 0.5 V
     - logic supply, on the top rail of every row cell
   * - VSS
     - 0 V
     - ground, on the bottom rail of every row cell
   * - VDDH
     - 1.8 V
     - high domain, reached only by the level shifters
   * - VPB
     - VDDL
     - body of the p devices, the nwell, tied through bu_tap
   * - VNB
     - VSS
     - body of the n devices, the substrate, tied through bu_tap

The logic cells carry no taps. A block built from the library places bu_tap at the pitch that the section Taps and latch-up derives.

Template
========

All geometry is held as whole nanometres on the kit's grid. Every row value below comes from the template module ``bulvgen/template.py``, which every generator reads, and heights are measured from the cell's bottom edge.

.. list-table:: Row template as drawn
   :header-rows: 1
   :widths: 28 72

   * - item
     - value
   * - grid
     - 5 nm
   * - row height
     - 2.38 um, seven met1 tracks at a pitch of 0.34 um
   * - site ``unitbu``
     - 0.46 um by the row height, CLASS CORE, SYMMETRY Y
   * - site ``unitbu2``
     - one site wide and two rows (4.76 um) tall, for the level shifters
   * - rails
     - met1, 0.48 um wide, centred on the bottom edge (VSS) and the top edge (VDDL), each over an li1 strip 0.17 um wide and joined to it by an mcon at every site centre
   * - edge margin
     - 0.19 um, by which the nwell reaches past the top edge and both sides, nsdm past the bottom edge and psdm past the top edge
   * - nwell lower edge
     - 1.10 um, the same in every cell, so that the wells of abutted and flipped rows merge
   * - implant edge
     - 1.10 um, where nsdm (below) meets psdm (above) across the whole cell
   * - lvtn
     - from the bottom margin to the implant edge, across the whole cell, in cells with lvt devices
   * - n diffusion row
     - bottom edge at 0.235 um, fingers up to 0.42 um wide
   * - p diffusion row
     - top edge at 2.145 um, fingers up to 0.63 um wide
   * - npc band
     - 0.745 um to 1.425 um, across the channel, holding every poly contact
   * - signal pins
     - li1, centred on a site centre, the first half a site in from the cell's left edge
   * - low-side devices
     - ``sky130_fd_pr__nfet_01v8_lvt`` and ``sky130_fd_pr__pfet_01v8``
   * - high-side devices
     - ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt``
   * - drive strengths
     - 1, 2 and 4, made by folding each device into that many fingers on the same rows
   * - cell marker
     - ``areaid.standardc`` over the boundary of every row cell
   * - shifter well band
     - from the nwell lower edge above the bottom to the same distance below the top of the two-row cell
   * - shifter wells
     - a VDDL well piece at the left edge, then the VDDH well, kept the kit's nwell spacing (nwell.2a, 1.27 um) from every VDDL well of the cell and of its neighbours

Every kit rule that the template uses is held once in its rule table under the kit's rule name, such as licon.7 or nsd.1. A finger wider than its row, a size off the grid or below the model's least size, and a pin off a site centre are refused when the cell is built.

A contact cut that does not land is refused in the same way. Every licon must lie wholly on diff and tap or wholly on poly, and wholly under li1. Every mcon must lie wholly on li1 and wholly under met1. The error names the cell, the layer and the centre of the cut. The sign-off tool's DRC does not see a licon over field, because the kit's KLayout deck has no rule for it and Magic drops a bare cut when it reads the GDS, so this check stands in for it.

Device currents
===============

Every sizing in the library starts from the project's own device currents, below. They were made by ``.venv/bin/python benches/device_currents.py`` with the kit's combined models at both corners and gmin at 1e-18 S. Each device is one finger with a contact column at each end, and carries the junction areas and perimeters that Magic extracts for it, with the diffusion reaching 0.265 um past the gate on each side. Every current is the drain current alone, read from a source of its own on the drain. The on currents of the low-side devices are given per micron of width, and all other currents are for the whole device. A current under 10 aA is below what the simulation resolves.

.. list-table:: Device currents
   :header-rows: 1
   :widths: 30 8 8 26 14 14

   * - device
     - W (um)
     - L (um)
     - bias
     - tt, 25 °C
     - ss, −40 °C
   * - ``sky130_fd_pr__nfet_01v8_lvt``
     - 0.42
     - 0.15
     - on, Vgs = Vds = 0.5 V
     - 113 nA/um
     - 1.29 nA/um
   * - ``sky130_fd_pr__nfet_01v8_lvt``
     - 0.42
     - 0.15
     - off, Vgs = 0, Vds = 0.5 V
     - 228 fA
     - 39.0 aA
   * - ``sky130_fd_pr__nfet_01v8_lvt``
     - 1
     - 0.15
     - on, Vgs = Vds = 0.5 V
     - 139 nA/um
     - 2.90 nA/um
   * - ``sky130_fd_pr__nfet_01v8_lvt``
     - 1
     - 0.15
     - off, Vgs = 0, Vds = 0.5 V
     - 526 fA
     - 239 aA
   * - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - 0.15
     - on, Vsg = Vsd = 0.5 V
     - 47.1 nA/um
     - 391 pA/um
   * - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - 0.15
     - off, Vsg = 0, Vsd = 0.5 V
     - 2.87 pA
     - 110 aA
   * - ``sky130_fd_pr__pfet_01v8``
     - 0.63
     - 0.15
     - on, Vsg = Vsd = 0.5 V
     - 55.7 nA/um
     - 552 pA/um
   * - ``sky130_fd_pr__pfet_01v8``
     - 0.63
     - 0.15
     - off, Vsg = 0, Vsd = 0.5 V
     - 7.07 pA
     - 556 aA
   * - ``sky130_fd_pr__pfet_01v8``
     - 1
     - 0.15
     - on, Vsg = Vsd = 0.5 V
     - 46.8 nA/um
     - 406 pA/um
   * - ``sky130_fd_pr__pfet_01v8``
     - 1
     - 0.15
     - off, Vsg = 0, Vsd = 0.5 V
     - 8.42 pA
     - 357 aA
   * - ``sky130_fd_pr__nfet_01v8``
     - 0.42
     - 0.15
     - on, Vgs = 0.5 V, Vds = 1.8 V
     - 20.7 nA
     - 84.2 pA
   * - ``sky130_fd_pr__nfet_01v8``
     - 0.42
     - 0.15
     - on, Vgs = 0.45 V, Vds = 1.8 V
     - 5.62 nA
     - 11.9 pA
   * - ``sky130_fd_pr__nfet_01v8``
     - 0.42
     - 0.15
     - off, Vgs = 0, Vds = 1.8 V
     - 30.7 fA
     - under 10 aA
   * - ``sky130_fd_pr__pfet_01v8_hvt``
     - 0.42
     - 0.15
     - on, Vsg = Vsd = 1.8 V
     - 55.4 uA
     - 40.9 uA
   * - ``sky130_fd_pr__pfet_01v8_hvt``
     - 0.42
     - 0.15
     - off, Vsg = 0, Vsd = 1.8 V
     - 2.25 pA
     - 2.58 pA
   * - ``sky130_fd_pr__pfet_01v8_hvt``
     - 0.63
     - 0.15
     - on, Vsg = Vsd = 1.8 V
     - 83.8 uA
     - 56.5 uA
   * - ``sky130_fd_pr__pfet_01v8_hvt``
     - 0.63
     - 0.15
     - off, Vsg = 0, Vsd = 1.8 V
     - 1.43 pA
     - 1.49 pA
   * - ``sky130_fd_pr__pfet_01v8_hvt``
     - 0.42
     - 2
     - on, Vsg = Vsd = 1.8 V
     - 4.70 uA
     - 3.97 uA
   * - ``sky130_fd_pr__pfet_01v8_hvt``
     - 0.42
     - 2
     - off, Vsg = 0, Vsd = 1.8 V
     - 1.20 pA
     - 1.57 pA

Narrow fingers do not follow the per-micron current of a 1 um device. The lvt nfet finger of 0.42 um loses a fifth of it at tt and more than half at ss, while the pfet_01v8 fingers lose nothing.

.. list-table:: On-current ratios
   :header-rows: 1
   :widths: 30 40 15 15

   * - on current
     - devices
     - tt, 25 °C
     - ss, −40 °C
   * - per um, narrow finger to 1 um
     - ``sky130_fd_pr__nfet_01v8_lvt`` 0.42 um to 1 um
     - 0.81
     - 0.44
   * - per um, narrow finger to 1 um
     - ``sky130_fd_pr__pfet_01v8`` 0.42 um to 1 um
     - 1.01
     - 0.96
   * - per um, narrow finger to 1 um
     - ``sky130_fd_pr__pfet_01v8`` 0.63 um to 1 um
     - 1.19
     - 1.36
   * - bu_inv_1, pull-up to pull-down
     - pfet 2 x 0.42 um against nfet 2 x 0.42 um
     - 0.42
     - 0.30

A device without junction areas reads about 10 fA more at every bias, which is more than the whole off current of the low-side devices at ss. Every bench therefore gives its devices their junction areas.

Cells
=====

.. list-table:: Cells built
   :header-rows: 1
   :widths: 12 22 22 10 34

   * - cell
     - function
     - ports
     - width in sites
     - devices
   * - bu_inv_1
     - Y = !A
     - A, Y, VDDL, VSS, VPB, VNB
     - 3
     - MN, ``nfet_01v8_lvt``, two fingers of 0.42 um. MP, ``pfet_01v8``, two fingers of 0.42 um.
   * - bu_dec2to4_1
     - D0 = !A&!B, D1 = !A&B, D2 = A&!B, D3 = A&B
     - A, B, D0, D1, D2, D3, VDDL, VSS, VPB, VNB
     - 18
     - 14, nine ``nfet_01v8_lvt`` of 0.42 um and five ``pfet_01v8`` of 0.63 um, see the section bu_dec2to4_1
   * - bu_dec2to4i_1
     - I0 = A|B, I1 = A|!B, I2 = !A|B, I3 = !A|!B
     - A, B, I0, I1, I2, I3, VDDL, VSS, VPB, VNB
     - 18
     - 14, five ``nfet_01v8_lvt`` of 0.42 um and nine ``pfet_01v8`` of 0.63 um, see the section bu_dec2to4i_1
   * - bu_tap
     - ties the nwell to VDDL and the substrate to VSS
     - VDDL, VSS
     - 2
     - none, one substrate tap and one well tap
   * - bu_fill_1, bu_fill_2
     - none
     - VDDL, VSS, VPB, VNB
     - 1, 2
     - none

Both devices of bu_inv_1 have a length of 0.15 um. Its two fingers of 0.42 um in each row were chosen by the inverter sizing study in the section Studies, because that sizing puts the switching point nearest VDDL/2 at ss among the candidates whose FO4 delay stays within 20% of the first sizing's.

bu_dec2to4_1
------------

bu_dec2to4_1 is the 14-transistor mixed-logic decoder of the 12T paper's Section 2.1, with the truth table of its Table 2.1, so D1 is high for A = 0 and B = 1. One inverter makes AN from A. D0 and D2 are DVL AND gates controlled by B. A pfet gated by B passes AN to D0 or A to D2, an nfet gated by B pulls the output low, and an nfet gated by A (D0) or AN (D2) restores the low level. D1 and D3 are TGL AND gates in which B propagates through a transmission gate. For D1 its nfet is gated by AN and its pfet by A, and for D3 the other way round. An nfet gated by A (D1) or AN (D3) pulls the output low.

.. list-table:: Devices of bu_dec2to4_1
   :header-rows: 1
   :widths: 14 30 14 42

   * - device
     - kind and width
     - gate
     - drain and source
   * - MNI, MPI
     - nfet 0.42 um, pfet 0.63 um
     - A
     - AN, to VSS and VDDL
   * - MP0, MN0, MN0R
     - pfet 0.63 um, nfet 0.42 um, nfet 0.42 um
     - B, B, A
     - D0, to AN, VSS and VSS
   * - MP2, MN2, MN2R
     - pfet 0.63 um, nfet 0.42 um, nfet 0.42 um
     - B, B, AN
     - D2, to A, VSS and VSS
   * - MN1T, MP1T, MN1
     - nfet 0.42 um, pfet 0.63 um, nfet 0.42 um
     - AN, A, A
     - D1, to B, B and VSS
   * - MN3T, MP3T, MN3
     - nfet 0.42 um, pfet 0.63 um, nfet 0.42 um
     - A, AN, AN
     - D3, to B, B and VSS

Every device is one finger of the row's widest width. The lvt nfet cannot be narrower than 0.42 um, which is also the n row's finger width. The pfets take the p row's full 0.63 um, because at that width the pfet carries 55.7 nA per micron at tt and 0.552 nA at ss, against 113 and 1.29 nA for the nfet at 0.42 um (section Device currents). The pull-up through a pass pfet is then 0.74 times the pull-down at tt and 0.64 times at ss, while a second finger would cost width that the cell cannot spare.

The cell is 18 sites wide (8.28 um by 2.38 um, 19.706 um2), against the goal of 10 sites. The n devices share one diffusion and the p devices sit in four strips above them. The channel router puts all four outputs on li1 and lifts A, AN and B onto met1 trunks. What limits the width is the single row of poly contacts that the template leaves in the channel. Two contacts of different nets need 500 nm between centres, and a column whose net must cross the channel needs 420 nm from any contact of another net. Most gates of the decoder lie between two such columns, so the placement spreads them until their contacts fit.

bu_dec2to4i_1
-------------

bu_dec2to4i_1 is the 14-transistor mixed-logic decoder with inverted outputs, so I1 is low for A = 0 and B = 1. It is the dual of bu_dec2to4_1, with the n and p devices and the rails VSS and VDDL exchanged. One inverter makes AN from A. I0 and I2 are TGL OR gates in which B propagates through a transmission gate. For I0 its nfet is gated by AN and its pfet by A, and for I2 the other way round. A pfet gated by AN (I0) or A (I2) pulls the output high while the transmission gate is off. I1 and I3 are DVL OR gates controlled by B. An nfet gated by B passes A to I1 or AN to I3, a pfet gated by B pulls the output high, and a pfet gated by AN (I1) or A (I3) restores the high level that the nfet passes weakly.

.. list-table:: Devices of bu_dec2to4i_1
   :header-rows: 1
   :widths: 14 30 14 42

   * - device
     - kind and width
     - gate
     - drain and source
   * - MNI, MPI
     - nfet 0.42 um, pfet 0.63 um
     - A
     - AN, to VSS and VDDL
   * - MN0T, MP0T, MP0
     - nfet 0.42 um, pfet 0.63 um, pfet 0.63 um
     - AN, A, AN
     - I0, to B, B and VDDL
   * - MN2T, MP2T, MP2
     - nfet 0.42 um, pfet 0.63 um, pfet 0.63 um
     - A, AN, A
     - I2, to B, B and VDDL
   * - MN1, MP1, MP1R
     - nfet 0.42 um, pfet 0.63 um, pfet 0.63 um
     - B, B, AN
     - I1, to A, VDDL and VDDL
   * - MN3, MP3, MP3R
     - nfet 0.42 um, pfet 0.63 um, pfet 0.63 um
     - B, B, A
     - I3, to AN, VDDL and VDDL

The devices have the widths of bu_dec2to4_1, for the reasons given there. The cell is also 18 sites wide (8.28 um by 2.38 um, 19.706 um2), against the same goal of 10 sites and for the same reason. Its strips are those of bu_dec2to4_1 with the rows exchanged. The nine pfets share one diffusion and the five nfets sit in four strips below them. The router again puts all four outputs on li1 and lifts A, AN and B onto met1 trunks.

Taps and fills
--------------

bu_tap needs two sites. Both of its tap implants must keep the implant spacing of nsd.1 (0.38 um) from the implant edge that the logic cells share, and each tap must reach the kit's least tap area (psd.10b) while its licon keeps the end enclosure of licon.7 (0.12 um). A tap one site wide cannot meet all three, so each tap runs along the cell's width and carries its contacts in that direction. Its LEF class is CORE WELLTAP.

bu_fill_1 and bu_fill_2, one and two sites wide, hold the rails, the nwell and both implant bands of the row, and no device. A logic cell's nwell and implants end at its own sides, so a gap in a row would leave the wells of the cells on either side apart, and one of them could lose its tap. The block's placer therefore fills every gap with them. Their LEF class is CORE SPACER.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 18 22 48

   * - pin
     - direction
     - layer
     - meaning
   * - A, B
     - input
     - li1, and met1 where the net runs on met1
     - logic inputs
   * - Y, D0 to D3, I0 to I3
     - output
     - li1
     - logic outputs
   * - VDDL
     - inout, power
     - met1
     - top rail
   * - VSS
     - inout, ground
     - met1
     - bottom rail
   * - VPB
     - inout, power
     - nwell
     - body of the p devices, tied to VDDL by bu_tap
   * - VNB
     - inout, ground
     - pwell pin marker
     - body of the n devices, tied to VSS by bu_tap

Each signal pin has its marker and label on one li1 rectangle centred on a site centre. The supply ports carry their labels on pin-purpose shapes too, as the kit's cells do. VDDL and VSS each have a met1.pin square on their rail at the first site centre, VPB an nwell.pin shape over the nwell and VNB a pwell.pin square, so a plain Magic extraction lists every port. Its LEF pin also holds every other li1 and met1 shape of its net, so that a block router can reach the net anywhere. Input A of both decoders runs on a met1 trunk over its own li1 contact, and a router could not reach that contact past the trunk. The LEF marks every li1 and met1 shape that is not part of a pin as an obstruction.

Channel router
==============

Each cell is described by its devices, each with a kind, a gate net, the nets of its two ends and a width, and by its diffusion strips, which list contact column nets and device names left to right on a common grid of slots. Columns sit on even slots and gates on odd ones, and the n and p gates of one slot form one poly strip that must carry one net. The layout engine, ``bulvgen/layout.py``, checks that every device joins the two columns beside it, places the slots and draws the strips, and the router then connects the terminals.

The channel between the two diffusion rows has three li1 tracks, at y = 0.85, 1.19 and 1.53 um on the met1 grid of the row, chosen so that each keeps the li1 spacing from the contact li1 of both rows. Only the middle track can hold poly contacts, because the licon must keep licon.14 (0.19 um) from both rows' diffusion and lie inside the npc band. The met1 tracks are the five of the row that keep the met1 spacing from both rails.

.. list-table:: Router steps
   :header-rows: 1
   :widths: 20 80

   * - step
     - action
   * - contacts
     - Strips of one net that follow each other are joined by a poly bar along the contact track, and each group gets one poly contact. The contact goes where its poly keeps poly.2 from every other strip and its li1 pad keeps 420 nm from every column whose net must cross the channel. Where no place fits, the router reports the gates, the placement moves them 15 nm further from the blocking columns and the cell is drawn again.
   * - segments
     - Each net is split at its terminals into two-terminal segments, so that each segment may take its own track.
   * - constraints
     - A p column reaching over another net's segment must lie above it, and an n column below it. These edges form the vertical constraint graph.
   * - cycles
     - While the graph has a cycle, the net with most poly contacts in the cycle is lifted whole onto met1, because an mcon on each of its pads reaches a met1 trunk with nothing to cross.
   * - left-edge
     - Tracks are filled from the top. Segments are taken in order of their left end, and a segment is placed on a track when every segment that must lie above it is already placed and its trunk and branches keep the li1 spacing from all that is drawn.
   * - met1
     - Each net that li1 could not finish gets one met1 trunk. Each terminal reaches it by an li1 branch and an mcon, or, where that branch would cross another net, by an mcon on its own li1 and a met1 riser.
   * - pins
     - Each pin is an li1 rectangle centred on a site centre, inside its net's li1 where possible and otherwise widening one of its shapes.
   * - check
     - Width, least area, spacing between nets, gaps within a net and clearance from the cell's sides are checked on every routed shape before the cell is written.

An unroutable net ends the step with an error that names the cell and the net, and no file is written. A cycle that met1 cannot break, because the channel has no met1 track, names the nets on it.

Characterisation
================

The logic cells bu_inv_1, bu_dec2to4_1 and bu_dec2to4i_1 have Liberty at both corners of the specification and a Verilog model. ``python -m bulvgen liberty`` simulates the netlist that ``signoff extract`` writes for each cell with the kit's combined models and writes ``build/lib/CORNER/CELL.lib``, a whole library holding one cell. The tap and fill cells have no Liberty, as the kit's own libraries carry none for theirs.

.. list-table:: Conditions of every simulation
   :header-rows: 1
   :widths: 25 75

   * - setting
     - value
   * - supplies
     - each supply port at the voltage that the supply table gives it, so VDDL and VPB at the corner's supply of 0.5 V and VSS and VNB at 0 V
   * - delay thresholds
     - 50% of each pin's own swing
   * - slew thresholds
     - 20% and 80%, with ``slew_derate_from_library`` at 1
   * - input waveform
     - a straight ramp from rail to rail, lasting the table's slew divided by 0.6
   * - output load
     - one capacitor of the table's load on every output of the cell
   * - simulator options
     - the ``[spice]`` options of the sign-off configuration, ``gmin=1e-18``, with gear integration and a relative tolerance of 1e-4
   * - units
     - ns, pF, pJ for internal energy and pW for leakage

.. list-table:: Table index
   :header-rows: 1
   :widths: 15 45 40

   * - corner
     - input slews (ns)
     - loads (pF)
   * - tt
     - 5, 20, 60, 200, 600
     - 0.0005, 0.0015, 0.004, 0.01, 0.025
   * - ss
     - 500, 2000, 6000, 20000, 60000
     - 0.0005, 0.0015, 0.004, 0.01, 0.025

The slews at ss are a hundred times those at tt, because the cells are about a hundred times slower there. The loads run from a quarter of bu_inv_1's input to about three decoder inputs.

The thresholds, the table index and the settle time of each corner form one table in ``bulvgen/conditions.py``, which the characteriser, the Liberty writer and every bench header read. The locked corners of the specification are checked against it once, and a corner that has no entry stops the step with a message that names it.

Supply pins
-----------

Every supply of the library is one entry of the supply table in the cell registry, ``SUPPLIES`` in ``bulvgen/cells.py``. The characteriser takes each supply's voltage from it, and the Liberty writer takes the ``pg_pin`` groups, the ``voltage_map`` and the rails of every signal pin from it.

.. list-table:: Supply table
   :header-rows: 1
   :widths: 15 25 20 20 20

   * - supply
     - pg_type
     - voltage name
     - voltage
     - related_bias_pin
   * - VDDL
     - primary_power
     - VDDL
     - the corner's supply
     - VPB
   * - VSS
     - primary_ground
     - VSS
     - 0 V
     - VNB
   * - VPB
     - nwell
     - VPB
     - the corner's supply
     -
   * - VNB
     - pwell
     - VNB
     - 0 V
     -
   * - VDDH
     - primary_power
     - VDDH
     - the corner's vddh parameter
     -

A cell that differs carries its own entry for that supply. bu_tap ties its wells inside itself, so its VDDL and VSS have no bias pin. A supply that names a bias pin the cell lacks is refused, and so is a cell's own entry for a port that it does not have.

Every input and output names VDDL as its ``related_power_pin`` and VSS as its ``related_ground_pin``, unless the cell's entry gives other rails for it. Each output has a ``power_down_function`` that names every supply that feeds it, ``(!VDDL + VSS)`` for the cells built so far. An output that needs VDDL and VDDH to follow its input, as a level shifter's does, is given both, so its function reads ``(!VDDL + !VDDH + VSS)``. The leakage groups name VDDL as their ``related_pg_pin`` where it is the cell's only primary power, and each internal power group names the power pin of its output.

Timing
------

The characteriser lists every edge of each input, in every state of the other inputs, that changes an output, and simulates each at all 25 points of the index. A simulation starts from the operating point of the state before the edge and serves every output that the edge switches. After the ramp it runs for 150 ns at tt, or 15 us at ss, for each fF of load and two more. A point whose outputs do not all end within 1% of the rails that the function gives runs again with four times that time, and the step fails if three runs are not enough.

Each table entry holds the delay and slew of the slowest side state at that point, so no timing group carries a ``when``. Every output's ``max_capacitance`` is the heaviest load of the tables, except on the outputs that an input reaches through a pass device, whose limit of 8 fF comes from the section Timing through pass devices below. In the three cells built so far every arc has a single side state that sensitises it. Each cell and corner is one job, which loads the models once and steps through its points with ``alterparam`` and ``reset`` in one ngspice process. The jobs run in a pool of one worker per core, each in its own folder under ``build/characterise`` with a ``.spiceinit`` that sets one thread.

Capacitance, energy and leakage
-------------------------------

An input's capacitance is the charge that its source delivers over the swing, at the smallest slew and the lightest load, averaged over both edges and every state of the other inputs. ``rise_capacitance`` and ``fall_capacitance`` average the rising and the falling edges alone. Where the input feeds a transmission gate or a DVL pass device, as B of both decoders does, the figure includes the load behind the open gate. The lightest load keeps that share small, and it is also the load at which sign-off measures the figure.

The internal energy of an edge is the energy that the supplies deliver over the run, less the leakage of the states before and after it over the run's length, and less C·V² for each output whose load the supplies charge. An output that rises through a transmission gate or a DVL pass device takes its charge from an input, whose driver pays for it. The characteriser tells the two apart by comparing the supplies' charge at the lightest and the heaviest load of the same edge and slew, which grows by VDDL for each farad of every output that they charge. A power tool adds the internal power group of every output that an edge switches, so each of those groups holds an equal share of the edge's internal energy. In both decoders every edge switches two outputs and each group holds half, while bu_inv_1's single group holds the whole edge.

Leakage is the power delivered by every source, the inputs included, in each static input state. Each state is a ``leakage_power`` group with its ``when``, and ``cell_leakage_power`` is their mean.

The simulator's conductance floor gmin is 1e-18 S in the characteriser and in every sign-off simulation. The characteriser's test compares the leakage of every state of bu_dec2to4_1 at ss with a run at a floor a thousand times lower and requires 10%.

Figures
-------

The figures below come from the ``make views`` run whose Liberty is committed. The delays are those of the middle point of the index, the third slew and the 4 fF load, which lies within every output's limit.

.. list-table:: Characterised figures
   :header-rows: 1
   :widths: 16 8 22 24 30

   * - cell
     - corner
     - pin capacitance (fF)
     - leakage, mean and range of the states (pW)
     - delay at the middle point, shortest and longest arc (ns)
   * - bu_inv_1
     - tt
     - A 2.10
     - 1.55, from 0.227 to 2.87
     - 58.8 (A to Y fall), 76.5 (A to Y rise)
   * - bu_dec2to4_1
     - tt
     - A 7.21, B 7.97
     - 5.59, from 0.344 to 10.8
     - 62.6 (B to D3 fall), 245 (A to D0 rise)
   * - bu_dec2to4i_1
     - tt
     - A 7.13, B 8.07
     - 9.00, from 7.18 to 10.8
     - 62.2 (B to I2 fall), 208 (A to I3 fall)
   * - bu_inv_1
     - ss
     - A 1.94
     - 8.14e-5, from 4.63e-5 to 1.16e-4
     - 5,972 (A to Y fall), 8,814 (A to Y rise)
   * - bu_dec2to4_1
     - ss
     - A 6.93, B 7.85
     - 4.80e-4, from 7.29e-5 to 8.89e-4
     - 6,563 (B to D3 fall), 25,448 (A to D0 rise)
   * - bu_dec2to4i_1
     - ss
     - A 6.89, B 7.94
     - 7.53e-4, from 6.05e-4 to 9.01e-4
     - 6,525 (B to I2 fall), 21,612 (A to I3 fall)

The slowest arc of bu_dec2to4_1 is A to D0 rising, where AN rises through the inverter and then passes to D0 through the pfet gated by B.

Verilog models
--------------

``python -m bulvgen verilog`` writes ``build/verilog/CELL.v`` for every cell. A logic cell's model assigns each output from its function and has a ``specify`` path for each arc, whose rise and fall delays are read from the tt Liberty at the smallest slew and at the smaller of the middle load and the output's ``max_capacitance``, linear between the table's loads. The supply ports are declared under ``USE_POWER_PINS``, as in the kit's models. The tap and fill cells have modules with their supply ports alone, in the order of their registry entries.

Run time
--------

The characterisation is the longest step of the build. Each decoder job simulates 200 points, and a large share of each job goes into loading the kit's models. A run held to two cores with ``taskset -c 0,1`` and ``--jobs 2`` writes the same Liberty files as a run with one worker on each core.

Energy in a power tool
----------------------

``tests/test_power.py`` reads the Liberty as a power tool does. OpenSTA's ``report_power`` times one bu_dec2to4_1 whose inputs are driven by two bu_inv_1, with a 60 ns slew at the drivers' inputs, 4 fF on every output, A held low and B rising and falling once in each 8 us period. ngspice simulates the same circuit on the extracted cells with every cell on supplies of its own. The decoder's internal energy in the simulation is what its supplies deliver over the period, less its leakage and less C·V² for D0, which its VDDL charges. D1 takes its charge from B's driver through the transmission gate, which a second run with 10 fF loads shows. The test requires both the decoder's internal energy and the design's whole energy to agree within 5%. Where A toggles while B is high, or B toggles while A is high, OpenSTA's whole-design energy falls more than 5% below ngspice, because the energy that the decoder draws from its drivers' supplies through its input pins is held in no Liberty group.

.. list-table:: Energy per period, OpenSTA against ngspice, from ``make power`` on the committed Liberty
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - OpenSTA (fJ)
     - ngspice (fJ)
     - ratio
   * - decoder internal energy
     - 0.4414
     - 0.4355
     - 1.0136
   * - whole design, every cell's internal, switching and leakage energy
     - 4.864
     - 4.722
     - 1.0301
   * - decoder's own total, its internal, switching and leakage energy
     - 2.472
     - 1.451
     - 1.7034

Neither side counts the ideal sources on the drivers' inputs. OpenSTA charges the switching energy of D1 to the decoder, although B's driver pays for it, so the decoder's own total differs by a factor of 1.7 while the design's total agrees for this stimulus. That comparison is a listed miss in ``signoff/pending``. When every output group held the whole edge, OpenSTA read 0.883 fJ of internal energy for the decoder, 2.03 times the simulation.

Sign-off's arcs check passes every energy item of the three cells. It passed all but two of the groups that held the whole edge as well, among them D1 from A of bu_dec2to4_1 at 1.511 fJ where the group now holds 0.7553 fJ, so it does not judge the share, and ``signoff/pending`` lists that with this test standing in. On the edge of B with A low, sign-off still removes C·V² for both outputs where the cell's supplies charge only D0, and reads 0.3251 fJ for the edge where the characteriser finds 0.45 fJ, and the item passes. ``signoff/pending`` lists that as a shortcoming of the tool, with ``test_transmission_gate_load_is_paid_by_the_input`` standing in, which requires the decoder's supplies to charge D0 alone and B to charge D1 on that edge.

Timing through pass devices
---------------------------

In six arcs of the decoders an input reaches the output through a pass device, so the cell that drives the input also charges the output's load, through its own pull-up or pull-down in series with the device. The tables come from an ideal source on the input and cannot show this. The cell registry names each such arc with its device and the output edges that the device passes. The other edge of a DVL output is restored by the cell's own devices.

.. list-table:: Pass arcs
   :header-rows: 1
   :widths: 22 12 12 24 30

   * - cell
     - input
     - output
     - device
     - edges passed from the input
   * - bu_dec2to4_1
     - B
     - D1, D3
     - transmission gate
     - rise and fall
   * - bu_dec2to4_1
     - A
     - D2
     - DVL pfet gated by B
     - rise
   * - bu_dec2to4i_1
     - B
     - I0, I2
     - transmission gate
     - rise and fall
   * - bu_dec2to4i_1
     - A
     - I1
     - DVL nfet gated by B
     - fall

``python -m bulvgen paths`` (``make paths``) and ``tests/test_paths.py`` time a path through each pass arc in OpenSTA and in ngspice of the extracted cells. A straight ramp drives bu_inv_1, whose output drives the pass input, and the pass output drives one bu_inv_1 input and a capacitor that makes up the load behind the device. The other input holds the state that opens the device, and every output that leaves the path carries 4 fF. Each path runs at every table slew of its corner at the path's input, at both edges, and at loads behind the device from one bu_inv_1 input through 4 fF up to the output's ``max_capacitance``, 360 points in all. Each stage is judged twice, on its arrival counted from the 50% crossing of the path's input and on its own delay from the 50% crossing of the stage before it, because an arrival dilutes the error of a late stage with the delay of the stages ahead of it. For the driver the two are one figure, so each point gives five. Static timing is safe where no figure is more than 5% early or more than 30% late.

Method for pass outputs
~~~~~~~~~~~~~~~~~~~~~~~

The library's method has two parts. The pass outputs carry a ``max_capacitance`` of 8 fF, where every other output has the 25 fF of the tables, and a heavier load goes behind a buffer. The load behind a pass device is counted twice, so that static timing sees each pass output's net at twice its real load of pins and wire. The limit is 8 fF because the design review required the whole-path matrix to reach that load, which each predecoder output of the release 0.3 block drives through four bu_nor2_1 inputs and their wire. The method is judged up to the limit. Above it the driver's stage stays early under the method, down to 0.755 of ngspice at 25 fF in the ``make paths`` run, so the limit stands.

The library ships the method as the OpenSTA command ``bulvgen_pass_loads`` in ``sta/pass_loads.tcl``. It reads the pass outputs of each cell and their limits from ``sta/pass_outputs.tcl``, which ``python -m bulvgen sta`` writes from the cell registry and the Liberty of every corner. A user runs it after the last load is in place.

.. code-block:: tcl

   read_liberty lib/tt/bu_inv_1.lib
   read_liberty lib/tt/bu_dec2to4_1.lib
   read_liberty lib/tt/bu_dec2to4i_1.lib
   read_verilog top.v
   link_design top
   read_sdc top.sdc
   read_spef top.spef
   source sta/pass_loads.tcl
   bulvgen_pass_loads
   report_checks

The command finds every pass output of every bu_dec2to4_1 and bu_dec2to4i_1 instance at any level of the hierarchy. For each net that one drives, it takes the real load, the pins' capacitance including port loads set by ``set_load`` on a port, and the wire capacitance from SPEF or from ``set_load`` on the net or port. It then sets the net's load so that the net holds twice the real load, and prints each net whose real load is above its limit.

.. list-table:: What ``bulvgen_pass_loads`` prints and returns
   :header-rows: 1
   :widths: 35 65

   * - case
     - result
   * - a net whose real load is above the limit
     - the line ``bulvgen_pass_loads: net NET real load L fF over the limit of M fF``, and the net's name in the list that the command returns
   * - every net
     - one closing line with the count of pass output nets and of those over the limit
   * - no connected pass output
     - a line that says so, and an empty list
   * - a decoder instance without the library's Liberty, or a design that is not linked
     - an error that names the instance or the missing link

The command compares each real load with the limit itself. OpenSTA's own capacitance check would judge the doubled load, and its ``-violators`` report passes small overruns. In OpenSTA 3.1.0 a ``set_load`` on a net takes the place of the net's SPEF parasitics, so the command lumps each pass net's RC network into one capacitance, and parasitics read after it are not seen on that net. The command keeps the real load that it measured on each net. Run again, it applies the same loads, and it measures a net again only where its load has been set anew since. Sign-off's arcs check draws its points from loads up to ``max_capacitance``, so it never judges the 10 fF and 25 fF columns that static timing reads under the method. ``signoff/pending`` names those columns, with the whole-path matrix as the check that reads them.

``tests/test_pass_loads.py`` runs the command in OpenSTA on the committed Liberty of both corners. A net 0.05 fF under the limit stays silent and one 0.05 fF over it is reported. Parasitics read before the command, and a port's pin and wire loads, count in the real load. A second run changes no load, a load set again is measured again, and a pass output inside a submodule is found with the loads of both levels. The command doubles the six pass output nets of the registry and no other, and the tests cover a design with no pass output, one without the library's Liberty and one that is not linked.

Matrix results
~~~~~~~~~~~~~~

.. list-table:: Worst figures of the matrix, STA over ngspice, from ``make paths`` on the committed Liberty
   :header-rows: 1
   :widths: 16 8 19 19 19 19

   * - cell
     - corner
     - arrival, without the method
     - own delay, without the method
     - arrival, with the method
     - own delay, with the method
   * - bu_dec2to4_1
     - tt
     - 0.727, 1.366
     - 0.572, 1.960
     - 0.940, 1.486
     - 0.769, 1.939
   * - bu_dec2to4_1
     - ss
     - 0.681, 1.359
     - 0.510, 1.742
     - 0.906, 1.483
     - 0.691, 1.799
   * - bu_dec2to4i_1
     - tt
     - 0.722, 1.350
     - 0.654, 2.675
     - 0.902, 1.350
     - 0.875, 2.719
   * - bu_dec2to4i_1
     - ss
     - 0.657, 1.328
     - 0.588, 1.921
     - 0.883, 1.328
     - 0.817, 1.894

Each cell lists the least and the greatest figure. Without the method 916 of the 1,800 figures lie outside the bounds, 383 of them arrivals, and with it 424 do, 92 of them arrivals. Judging each stage's own delay thus adds 332 figures outside to those of the arrivals under the method, and every path and corner of the matrix now has one. ``signoff/pending`` lists each path and corner with its count and its least and greatest figure, and ``tests/test_paths.py`` holds every listed miss to its figures. The worst figures with the method come from five causes.

* The driver's own stage is up to 1.37 late on the A inputs, whatever the load. STA loads the driver with A's pin capacitance, the charge over the whole swing as sign-off measures it, and in the simulation A crosses 50% earlier than that capacitor would let it.
* The same stage is up to 10% early at the slowest slew and 8 fF, where the load behind the device slows the driver's output.
* A set load cannot tell the edges apart. On the DVL outputs it makes the edge that the cell restores itself up to 1.46 late, and on D1 the falling edge up to 1.49 late.
* The receiver stage of the DVL pass edges stays up to 12% early at the lightest load, where the load does not grow the correction.
* The receiver's own delay follows the shape of the pass output's edge, which the tables read as a straight ramp of the same slew. At the slowest slews and the lightest load it is up to 2.72 late. For A to I1 at tt with a 600 ns slew and one bu_inv_1 input behind the device, the receiver takes 78.7 ns in ngspice and 213.9 ns in STA, though the pass output's slew is 288 ns in one and 317 ns in the other.

.. list-table:: Range of STA over ngspice at the pass and receiver stages, by output edge, from the same run
   :header-rows: 1
   :widths: 22 12 22 22 22

   * - output and edge
     - figure
     - without the method
     - with the method
     - load on the input's net instead
   * - transmission gate, rise
     - arrival
     - 0.734 to 1.203
     - 1.001 to 1.272
     - 1.044 to 1.343
   * - transmission gate, rise
     - own delay
     - 0.597 to 1.960
     - 0.908 to 1.935
     - 0.688 to 1.995
   * - transmission gate, fall
     - arrival
     - 0.678 to 1.125
     - 0.949 to 1.486
     - 0.845 to 1.167
   * - transmission gate, fall
     - own delay
     - 0.631 to 1.600
     - 0.884 to 1.788
     - 0.667 to 1.616
   * - DVL, edge passed from the input
     - arrival
     - 0.657 to 1.049
     - 0.883 to 1.082
     - 0.799 to 1.204
   * - DVL, edge passed from the input
     - own delay
     - 0.510 to 0.935
     - 0.691 to 1.066
     - 0.511 to 0.954
   * - DVL, edge that the cell restores
     - arrival
     - 0.915 to 1.242
     - 1.023 to 1.457
     - 1.025 to 1.315
   * - DVL, edge that the cell restores
     - own delay
     - 0.904 to 2.675
     - 1.013 to 2.719
     - 0.985 to 2.714

Other methods were weighed on the same matrix. OpenSTA 3.1.0 reads ``receiver_capacitance`` groups, but none of its five delay calculators changed the driver's delay when the timing group of B to D1 carried 30 fF of them, which ``tests/test_paths.py`` shows for each calculator. One late derate per cell scales the table delay, while the missing time grows with the load behind the device from a share that is already large at the lightest load. Without the method, the earliest arrival of D3 of bu_dec2to4_1 at tt is 0.93 of ngspice with one bu_inv_1 input behind the device and 0.74 with 8 fF. A driver that the library requires on pass inputs waits for bu_buf_2. Adding the load behind the device to the input's net, the remedy a user tries first, makes the driver's stage up to 2.50 late, because on the falling edge of the driver the open gate hardly slows the input node, and on a DVL input A's crossing does not move with the load at all.

The table below gives, for each pass input driven by bu_inv_1 at the middle slew, the driver's delay and the pass arc's delay from the same simulations, at the lightest load and at 4 fF, the smaller of the middle load of the tables and the limit. The rise and fall columns name the edge of the pass output.

.. list-table:: Stage delays in ngspice at the middle slew, ns at tt and us at ss, from ``make paths``
   :header-rows: 1
   :widths: 28 8 20 22 22

   * - arc
     - corner
     - load behind the device
     - rise, driver and pass arc
     - fall, driver and pass arc
   * - B to D1 of bu_dec2to4_1
     - tt
     - one bu_inv_1 input
     - 96.4, 78.4
     - 67, 60.3
   * - B to D1 of bu_dec2to4_1
     - tt
     - 4 fF
     - 99.6, 100
     - 67.5, 86
   * - A to D2 of bu_dec2to4_1
     - tt
     - one bu_inv_1 input
     - 83.8, 131
     - 65.3, 156
   * - A to D2 of bu_dec2to4_1
     - tt
     - 4 fF
     - 83.7, 161
     - 65.8, 177
   * - B to D3 of bu_dec2to4_1
     - tt
     - one bu_inv_1 input
     - 96.1, 79.9
     - 67.1, 48
   * - B to D3 of bu_dec2to4_1
     - tt
     - 4 fF
     - 99.1, 102
     - 67.7, 64.1
   * - B to I0 of bu_dec2to4i_1
     - tt
     - one bu_inv_1 input
     - 97.5, 78.9
     - 66.8, 52.7
   * - B to I0 of bu_dec2to4i_1
     - tt
     - 4 fF
     - 101, 101
     - 67.3, 68.9
   * - A to I1 of bu_dec2to4i_1
     - tt
     - one bu_inv_1 input
     - 92.6, 160
     - 61.9, 78.4
   * - A to I1 of bu_dec2to4i_1
     - tt
     - 4 fF
     - 95.5, 180
     - 61.8, 99.1
   * - B to I2 of bu_dec2to4i_1
     - tt
     - one bu_inv_1 input
     - 96.8, 82.9
     - 67, 48.1
   * - B to I2 of bu_dec2to4i_1
     - tt
     - 4 fF
     - 99.9, 109
     - 67.7, 64
   * - B to D1 of bu_dec2to4_1
     - ss
     - one bu_inv_1 input
     - 10.9, 9.71
     - 6.63, 6.89
   * - B to D1 of bu_dec2to4_1
     - ss
     - 4 fF
     - 11.3, 12.5
     - 6.68, 10.1
   * - A to D2 of bu_dec2to4_1
     - ss
     - one bu_inv_1 input
     - 9.58, 14.6
     - 6.43, 17.1
   * - A to D2 of bu_dec2to4_1
     - ss
     - 4 fF
     - 9.57, 18.2
     - 6.47, 19.4
   * - B to D3 of bu_dec2to4_1
     - ss
     - one bu_inv_1 input
     - 10.9, 9.84
     - 6.64, 5.18
   * - B to D3 of bu_dec2to4_1
     - ss
     - 4 fF
     - 11.2, 12.6
     - 6.69, 7.08
   * - B to I0 of bu_dec2to4i_1
     - ss
     - one bu_inv_1 input
     - 11, 9.82
     - 6.63, 5.59
   * - B to I0 of bu_dec2to4i_1
     - ss
     - 4 fF
     - 11.4, 12.6
     - 6.68, 7.49
   * - A to I1 of bu_dec2to4i_1
     - ss
     - one bu_inv_1 input
     - 10.3, 18.2
     - 6.23, 7.74
   * - A to I1 of bu_dec2to4i_1
     - ss
     - 4 fF
     - 10.7, 20.5
     - 6.21, 10.1
   * - B to I2 of bu_dec2to4i_1
     - ss
     - one bu_inv_1 input
     - 11, 10.2
     - 6.65, 5.17
   * - B to I2 of bu_dec2to4i_1
     - ss
     - 4 fF
     - 11.3, 13.4
     - 6.71, 7.04

A load above 8 fF belongs behind a buffer. Where a user times one anyway, the ``make paths`` run also covers 14 fF and 25 fF with the same paths.

.. list-table:: Range of STA over ngspice at the pass and receiver stages above the limit, 14 and 25 fF
   :header-rows: 1
   :widths: 22 12 22 22 22

   * - output and edge
     - figure
     - without the method
     - with the method
     - load on the input's net instead
   * - transmission gate, rise
     - arrival
     - 0.615 to 0.969
     - 0.998 to 1.470
     - 1.037 to 1.490
   * - transmission gate, rise
     - own delay
     - 0.567 to 1.070
     - 0.966 to 1.670
     - 0.631 to 1.213
   * - transmission gate, fall
     - arrival
     - 0.592 to 1.114
     - 0.969 to 2.020
     - 0.802 to 1.331
   * - transmission gate, fall
     - own delay
     - 0.556 to 1.208
     - 0.922 to 2.153
     - 0.583 to 1.212
   * - DVL, edge passed from the input
     - arrival
     - 0.588 to 0.938
     - 0.948 to 1.109
     - 0.797 to 1.365
   * - DVL, edge passed from the input
     - own delay
     - 0.544 to 0.751
     - 0.927 to 1.114
     - 0.569 to 0.969
   * - DVL, edge that the cell restores
     - arrival
     - 0.910 to 1.333
     - 1.180 to 2.286
     - 1.125 to 1.708
   * - DVL, edge that the cell restores
     - own delay
     - 0.925 to 1.725
     - 1.420 to 3.046
     - 1.085 to 1.745

Arcs beside a pass device
~~~~~~~~~~~~~~~~~~~~~~~~~

An input that feeds a pass device also slows the cell's other arcs from that input, because its driver charges the pass output as well, and the method does not correct them. ``tests/test_paths.py`` times each such arc in the side state that opens the device, at the middle slew, with the same paths and loads up to each output's limit, and times three arcs whose input feeds no pass device for comparison.

.. list-table:: Arcs timed at the middle slew without any method
   :header-rows: 1
   :widths: 40 60

   * - arc
     - held input and device beside it
   * - B to D0 of bu_dec2to4_1
     - A low, transmission gate of D1
   * - B to D2 of bu_dec2to4_1
     - A high, transmission gate of D3
   * - A to D0 of bu_dec2to4_1
     - B low, DVL device of D2
   * - B to I1 of bu_dec2to4i_1
     - A low, transmission gate of I0
   * - B to I3 of bu_dec2to4i_1
     - A high, transmission gate of I2
   * - A to I3 of bu_dec2to4i_1
     - B high, DVL device of I1
   * - A to Y of bu_inv_1
     - none
   * - A to D3 of bu_dec2to4_1
     - B high, none
   * - A to I0 of bu_dec2to4i_1
     - B low, none

Every arc of this table has figures outside the bounds at both corners, and ``signoff/pending`` lists each with its figures. Beside a pass device the misses are early, at the cell's own stage and at the receiver, apart from a few late receiver delays after B to D2 of bu_dec2to4_1. The arcs without a pass device miss mostly on the own delay of a stage that a cell drives, because a cell's output edge is not the straight ramp of the tables. With B high, I1 hangs on A through its nfet, so after A falls, I1's charge flows back through A into its driver and holds A above VSS while the pfet gated by A pulls I3 up. The rising slew of I3 at 4 fF is then early at both corners, and ``signoff/pending`` gives the figure.

Build flow
==========

.. list-table:: Build steps
   :header-rows: 1
   :widths: 10 30 28 32

   * - step
     - command
     - reads
     - writes
   * - tools
     - ``python -m bulvgen tools``
     - the PATH
     - nothing, and stops if ngspice, Magic, Netgen, KLayout, OpenROAD or ``signoff`` is missing
   * - gds
     - ``python -m bulvgen gds CELL ...``
     - cell descriptions and registry, template, Magic tech file
     - build/gds/CELL.gds
   * - lef
     - ``python -m bulvgen lef CELL ...``
     - cell descriptions and registry, template, Magic tech file
     - build/lef/CELL.lef and build/lef/unitbu.lef with both sites
   * - extract
     - ``signoff extract signoff/bulvgen.toml``
     - build/gds, cells/CELL.spice
     - build/extracted/CELL.spice
   * - lib
     - ``python -m bulvgen liberty``
     - build/extracted, build/lef, the locked corners, the ``[spice]`` options
     - build/lib/CORNER/CELL.lib for each logic cell
   * - verilog
     - ``python -m bulvgen verilog``
     - the cell registry, build/lib/tt
     - build/verilog/CELL.v for every cell
   * - sta
     - ``python -m bulvgen sta``
     - the cell registry, build/lib
     - build/sta/pass_outputs.tcl, the pass outputs and their limits that ``bulvgen_pass_loads`` reads
   * - block
     - ``make block``
     - block/, verilog/, build/lef, build/gds, the kit's technology LEF and layer map
     - build/block/6_final.def, .odb and .gds, or the same under build/block/TOP/ for a user's block
   * - views
     - ``make views``
     - build/lef, build/lib, build/verilog, build/sta
     - lef/, lib/CORNER/, verilog/ and sta/pass_outputs.tcl, committed
   * - check
     - ``make check``
     - all of the above
     - test results, then build/signoff/bulvgen/report.json

``make`` runs tools, block-netlist, gds, lef, extract, lib, verilog, sta and block for the cells that the sign-off configuration lists. ``make check`` runs the same steps, then the tests and then sign-off. The views step is run by hand, never by CI, and every committed view carries a first line that names its generator.

The gds and lef steps build every requested cell and check the tap pitch against each before any file is written. Each cell must also pass five checks of the generator, four of which stand in for gaps of the sign-off tool that ``signoff/pending`` lists.

.. list-table:: Checks on every drawn cell
   :header-rows: 1
   :widths: 20 80

   * - check
     - refuses
   * - ports
     - a pin whose name, direction or use differs from the cell's registry entry
   * - landing
     - a licon that does not land wholly on diff, tap or poly, an mcon not wholly on li1, and either cut not wholly under its li1 or met1
   * - implants
     - a tap or diffusion that the cell's own nsdm or psdm does not enclose by nsd.5a or psd.5a (0.125 um) on every side, and one that straddles the nwell edge
   * - pin shapes
     - an li1.pin, met1.pin or nwell.pin shape not wholly on its drawing layer, and a pwell.pin shape that reaches into the nwell
   * - pin labels
     - a label that does not sit on a pin shape of its own layer (li1.label on li1.pin, met1.label on met1.pin, nwell.label on nwell.pin and pwell.label on pwell.pin), and a pin shape that holds no label or more than one. A label on the edge of its pin shape is accepted, since Magic still makes a port of it there

An unknown cell, a missing ``PDK_ROOT``, a tech file without readable latch-up rules or a drawing error ends the step with exit status 2 and a message that names the cause. Each file is written beside its target and then renamed, so a failed step leaves no partial file.

Adding a cell
=============

A cell enters the library in five places. The cell registry, ``CELLS`` in ``bulvgen/cells.py``, is the one list of cells that the generator, the tests and the block step read, and the tests refuse a cell that is missing from any of the other places.

.. list-table:: Where a cell is entered
   :header-rows: 1
   :widths: 18 82

   * - place
     - entry
   * - description
     - a builder function in ``bulvgen/cells.py`` that returns the drawn cell. A logic cell gives its device list and diffusion strips to ``draw_cell`` of the layout engine, ``bulvgen/layout.py``, and takes its signal pins from the registry. A cell without logic draws its shapes on ``frame`` directly
   * - schematic
     - ``cells/CELL.spice``, written by hand, with its subcircuit ports in the registry's order
   * - registry
     - an entry of ``CELLS`` with the builder, each port with its direction and use, the LEF class, the Liberty function of each output, and whether the block must place the cell. A cell whose supplies or pin rails differ from the library's adds its own supply entries and rails, as the section Supply pins describes
   * - configuration
     - the cell's name in the ``[library]`` cells list of ``signoff/bulvgen.toml`` and a ``[[cell]]`` entry with its ports in the registry's order. The cell's row in ``signoff/pending`` is removed
   * - block
     - an instance in ``block/bu_block.v``, or, for a tap or fill cell, a master that the block script inserts

The ports check of the gds and lef steps ties the drawing to the entry. The registry tests fail when the configuration lists a cell, port or tap that the registry lacks, or lacks one that it has, and when a schematic's ports differ from the entry. ``make block`` stops when the block does not place a cell that the registry marks for it. A cell with output functions is characterised and gets a Verilog model with its logic, and any other cell gets a model with its supply ports alone. ``make views`` then writes the committed LEF, Liberty and Verilog of the new cell.

Taps and latch-up
=================

The tap pitch is derived from the kit, not typed in. The Magic tech file of the kit states the latch-up rules LU.2 (n diffusion to a p tap) and LU.3 (p diffusion to an n tap) as a distance of 15.0 um, measured from the centre of a tap's licon. The generator reads both distances and keeps the smaller. The pitch between the left edges of two taps is the largest whole number of sites that is not over twice that distance, so a point midway between two taps is still within reach of both.

``python -m bulvgen tap-pitch`` prints the pitch, which is 29.90 um (65 sites) with the kit in use. Before any cell is written, the generator places it at every site between two taps at that pitch and finds the largest horizontal distance from any point of its diffusion to the nearer tap's contact centre. The step stops if that distance exceeds the latch-up distance or if the cell does not fit between the taps. The horizontal distance decides, because the tech file grows the reach as a square and the vertical offset within a row, less than one row height, is far below the latch-up distance.

Routed block
============

The block in ``block/`` puts every row cell of the library into placed and routed rows, so that sign-off can judge the cells where a user would put them. Its netlist ``block/bu_block.v`` feeds both decoders from pairs of inverters.

.. list-table:: Instances of bu_block
   :header-rows: 1
   :widths: 20 20 30 30

   * - instance
     - cell
     - inputs
     - outputs
   * - a_first, a_second
     - bu_inv_1
     - port a, then a_n
     - a_n, then a_in
   * - b_first, b_second
     - bu_inv_1
     - port b, then b_n
     - b_n, then b_in
   * - low
     - bu_dec2to4_1
     - a_in, b_in
     - ports d0 to d3
   * - high
     - bu_dec2to4i_1
     - a_in, b_in
     - ports i0 to i3

``make block`` runs four steps. ``python -m bulvgen block-netlist`` reads and checks the netlist before any cell is drawn, the gds and lef steps draw the cells, ``python -m bulvgen block-route`` sizes the core and runs ``block/block.tcl`` in OpenROAD, and KLayout runs ``block/merge.py`` last. The route step passes the script the site width, row height, rail width and the track offsets and pitches of li1 to met5 from the template in its environment.

A user's block goes through the same flow with make variables.

.. list-table:: Variables of ``make block``
   :header-rows: 1
   :widths: 25 25 50

   * - variable
     - default
     - meaning
   * - BLOCK_NETLIST
     - block/bu_block.v
     - Verilog netlist of library cells, flat or with hierarchy
   * - BLOCK_TOP
     - bu_block
     - top module of the netlist
   * - BLOCK_SITES, BLOCK_ROWS
     - 40 and 4
     - core size in sites and rows
   * - BLOCK_UTILISATION
     - unset
     - when set, the fraction of the core that the netlist's cells should fill, and the core is sized as the section Core size describes. It cannot be given together with BLOCK_SITES or BLOCK_ROWS
   * - BLOCK_SEED
     - 1
     - seed of the detailed router

The library's own block, block/bu_block.v with the top module bu_block, is built in build/block, and only it must use every cell that the registry marks for the block. Any other netlist or top module is built in build/block/TOP/, so that build/block always holds the library's block that sign-off judges. The die keeps a margin of six sites and one row around the core.

Netlist
-------

Yosys reads the netlist with the library's Verilog models from verilog/ as black boxes, runs ``hierarchy -check`` on the top module and ``proc``, and writes the hierarchy back for OpenROAD with ``write_verilog -noattr``. Attributes, parameter declarations and anything else that Yosys reads are therefore accepted. What Yosys refuses, such as a syntax error, a module that is neither in the netlist nor in the library, or a port that a cell lacks, stops the step with Yosys's own message. The step then checks the top module flattened and stops with a message on each of the following.

.. list-table:: Netlists that the block step refuses
   :header-rows: 1
   :widths: 35 65

   * - netlist
     - reason
   * - logic that is not a library cell, such as ``assign y = a & b``
     - OpenROAD would have no cell to place for it
   * - no cell instance
     - nothing to place
   * - a constant on a cell input or on a port, written as ``1'b0`` or through an ``assign`` of ``1'h0``
     - OpenROAD links a constant as a net with no driver, so the gate would float, with an undefined output and crowbar current at 0.5 V. The library has no tie cell yet
   * - a cell input that is not connected, or whose net nothing drives
     - the gate would float
   * - a net with two drivers
     - the drivers would fight
   * - BLOCK_UTILISATION together with BLOCK_SITES or BLOCK_ROWS
     - the two ask for different cores
   * - the library's block without a cell that the registry marks for it
     - sign-off's routed check would not see that cell in a row

Core size
---------

OpenROAD's ``tapcell`` puts bu_tap at both ends of every row and taps between them. With the script's distance of 32 sites, the first and last rows have a tap every 32 sites. The rows between have one every 64 sites, starting at site 32 in even rows and at site 64 in odd rows, counted from 0 at the bottom. A tap that would overlap the end cap moves left to abut it, and one that would start on the end cap is left out. ``block-route`` holds the same rule, and a test compares it with ``tapcell`` on seven cores.

A cell stands in a stretch of sites free of taps and end caps. A one-row cell has at most 62 sites there, between two taps of an inner row. A two-row cell stands on ``unitbu2``, whose rows pair rows 0 and 1, 2 and 3 and so on, and needs a stretch free in both rows of its pair. Since the taps of neighbouring rows are staggered, that stretch is at most 30 sites. The step stops with a message when a cell is wider than this.

When BLOCK_UTILISATION is set, the step takes the cores whose area is at least the cells' area over the utilisation and at most four times that, with a width between half and twice the height. It orders them by area and then by how near square they are, and keeps those that pass the following count. The cells are placed first fit into the free stretches, two-row cells and then wider cells first. Every cell must find a place, a place must be left for one more cell of every width, and the cells may fill at most 90% of the free sites. OpenROAD then runs on the first core that passes. Where detailed placement fails with DPL-0036, the step takes the next core and runs again, three times at most. A spare place does not ensure that the detailed placer finds it. In a run of the retry test, six decoders failed on 40 sites by 5 rows, where each of the two odd rows holds two decoders only when they abut.

When BLOCK_SITES and BLOCK_ROWS give the core, the step only checks that every cell finds a place, and does not retry.

Placement
---------

The global placer's target density is 0.6. Where the cells and taps need more, OpenROAD raises the target to the least density that it finds feasible and warns (GPL-0302), so no netlist is placed at a higher density than it needs. ``tests/test_block.py`` routes the three test netlists of ``tests/cases`` (six decoders, seven decoders, and a dense netlist of 12 decoders and 48 bu_inv_1) at the utilisations that its tests name.

Checking a user's block
-----------------------

The library's sign-off configuration judges only the library's block. A user checks a block of their own with a copy of ``signoff/bulvgen.toml`` whose ``[routed]`` entry names build/block/TOP/6_final.odb and build/block/TOP/6_final.gds, run as ``signoff run COPY --only routed``. Its drc and lvs items then judge the user's block, and its uses items fail for every library cell that the block does not place.

.. list-table:: Steps of the block script
   :header-rows: 1
   :widths: 20 80

   * - step
     - setting
   * - read
     - the kit's sky130_fd_sc_hd technology LEF for layers and vias, the project's built LEF and the netlist that Yosys wrote
   * - floorplan
     - the core that the route step gives, four rows of 40 sites on ``unitbu`` for the library's block, with ``unitbu2`` declared as an additional site for the shifters to come, and a margin of 6 sites and one row around the core
   * - tracks
     - li1 on the site centres, met1 on a 0.34 um pitch in both directions, on which the cells' own met1 lies, and met2 to met5 as in the kit's sky130_fd_sc_hd platform
   * - taps
     - ``tapcell`` with bu_tap as both tap and end cap, at half the template's tap pitch
   * - supply
     - VPB joined to VDDL and VNB to VSS, met1 followpins of 0.48 um on the cells' rails, met4 straps of 1.6 um at a pitch of 9.2 um, and the block's VDDL and VSS pins on met4
   * - placement
     - pins on met2 and met3, global placement at the target density of the section Placement, legalisation, then bu_fill_2 and bu_fill_1 in every gap
   * - routing
     - global and detailed routing on met1 to met3, with the detailed router's seed fixed at 1. The script stops if detailed routing leaves any violation or unrouted net
   * - merge
     - KLayout reads the DEF with the kit's LEF/DEF layer map and takes each cell from its built GDS. The script stops if any cell of the result differs from its GDS in any layer's shape count

The tap pitch comes from the section Taps and latch-up. OpenROAD's ``tapcell`` staggers alternate rows by its distance and repeats taps in a row at twice it, so the script passes half the template's pitch, 14.95 um. OpenROAD rounds this down to 32 sites, so taps stand 64 sites (29.44 um) apart within a row, one site closer than the template's pitch. The stagger leaves the first tap of a row up to 29.44 um from the row's start, so bu_tap also closes both ends of every row. In this block each row has a tap at both ends, 17.48 um apart. Counting rows from 0 at the bottom, rows 0, 2 and 3 have a third tap 14.72 um from the left end.

The figures below come from the run of ``make block`` whose GDS the sign-off run of the section Sign-off judged. Two runs of the OpenROAD script with the same seed wrote the same DEF.

.. list-table:: Results of the block run
   :header-rows: 1
   :widths: 40 60

   * - figure
     - value
   * - die
     - 23.92 um by 14.28 um, 341.6 um2
   * - core
     - 18.40 um by 9.52 um, 175.2 um2
   * - instances
     - 6 logic cells, 11 bu_tap and 46 fill cells
   * - utilisation of the core
     - 30.0% by the logic cells (52.55 um2), 43.8% with the taps
   * - wire length, as OpenROAD reports it
     - 96 um, 24 um on met1 and 71 um on met2
   * - violations after detailed routing
     - 0

Sign-off's routed check passed on this block. Each row cell in the GDS is the one now drawn, the kit's KLayout deck and Magic's full rules find no violation, and LVS of the flattened block matches 36 devices. The block's timing, antennas and density are not judged, and the block is not simulated.

Sign-off
========

``signoff run signoff/bulvgen.toml`` is the sign-off of record and runs whole in CI. The configuration is of kind cells on the kit sky130 and includes the specification's part, ``signoff/bulvgen.limits.toml``, which is locked. The specification defines two corners, both at the nominal supplies.

.. list-table:: Corners
   :header-rows: 1
   :widths: 20 20 60

   * - corner
     - process
     - temperature
   * - tt
     - tt
     - 25 °C
   * - ss
     - ss
     - −40 °C, the slowest point, because subthreshold current falls with temperature

.. list-table:: Sign-off configuration
   :header-rows: 1
   :widths: 25 75

   * - setting
     - value
   * - cells
     - bu_inv_1, bu_dec2to4_1, bu_dec2to4i_1, bu_tap, bu_fill_1 and bu_fill_2, with their port order
   * - layout
     - build/gds/CELL.gds
   * - schematic
     - cells/CELL.spice
   * - LEF
     - lef/CELL.lef and lef/unitbu.lef
   * - Verilog
     - verilog/CELL.v
   * - Liberty
     - lib/tt/*.lib and lib/ss/*.lib, set with the corners in the locked part
   * - tap
     - bu_tap
   * - bias
     - VDDL and VPB on the corner's supply, VNB at 0. VDDH comes back with the shifters, because sign-off refuses a bias on a port that no cell has
   * - simulator options
     - ``gmin=1e-18``, a million times below ngspice's default, for the reason given in the section Characterisation
   * - routed
     - build/block/6_final.odb and build/block/6_final.gds from ``make block``
   * - benches
     - dec_levels, compare_cmos and lp12 in ``benches/``, each analysed by ``python3 -m bulvgen.studies BENCH``, see the decoder studies
   * - rebuilt
     - lef/*.lef, lib/tt/*.lib, lib/ss/*.lib, verilog/*.v and sta/pass_outputs.tcl against their copies under build/
   * - faults
     - stale_lef, built by ``tests/faults/stale_lef.sh``, which shortens pin A in the committed bu_inv_1 LEF of a copy and must fail the rebuilt check. decoder_ab_swap_lvs, the patch ``tests/faults/decoder_ab_swap.patch``, which exchanges A and B in the layout description of bu_dec2to4_1 and must fail the lvs check. decoder_ab_swap_logic, the same patch, which must fail the logic check

The run of ``signoff run signoff/bulvgen.toml`` on this machine, after ``make views``, ended SIGNOFF OPEN. Its results are listed below.

.. list-table:: Results of the sign-off run
   :header-rows: 1
   :widths: 25 15 60

   * - check
     - result
     - remark
   * - lock
     - pass
     -
   * - drc
     - pass
     -
   * - abutment
     - pass
     -
   * - lvs
     - pass
     - 2 devices in bu_inv_1 and 14 in each decoder match their schematics, and the tap and fill cells match with no device. Figures bu_inv_1.area_um2 = 3.2844, bu_dec2to4_1.area_um2 = bu_dec2to4i_1.area_um2 = 19.706, bu_tap.area_um2 = bu_fill_2.area_um2 = 2.1896 and bu_fill_1.area_um2 = 1.0948
   * - pex
     - pass
     - wiring of 1.615 fF in bu_inv_1, 9.885 fF in bu_dec2to4_1, 9.956 fF in bu_dec2to4i_1, 0.440 fF in bu_tap, 0.398 fF in bu_fill_1 and 0.623 fF in bu_fill_2
   * - lef
     - pass
     -
   * - original
     - pass
     -
   * - rebuilt
     - pass
     -
   * - faults
     - pass
     - stale_lef was caught by the rebuilt check, decoder_ab_swap_lvs by the lvs check of bu_dec2to4_1, and decoder_ab_swap_logic by the logic check, where D1 of bu_dec2to4_1 rose to 0.5 V for A = 1 and B = 0
   * - routed
     - pass
     - see the section Routed block
   * - logic
     - pass
     - the transistors of bu_inv_1, bu_dec2to4_1 and bu_dec2to4i_1 follow their Liberty functions and Verilog models at tt and ss
   * - liberty
     - pass
     - OpenSTA and Yosys read every file, and each specify delay lies within its table
   * - arcs
     - pass
     - 508 of 508 items pass. The count fell from 526 when the pass outputs' limit became 8 fF, with the same tables. The energy items do not judge how an edge's energy is shared among its outputs, see the section Energy in a power tool
   * - spec
     - open
     - The binding row lp12_codes is unmet, with 0 of 4 codes at both corners, and the benches of the other five binding rows wait for their cells. Of the stretch rows, decoder_high_level and decoder_low_level are met, the three ratios to the kit's decoder are missed, and decoder_energy_vs_own_cmos is not measured. The decoder studies give the figures

Every open check is listed in ``signoff/pending``, a row for each key. Rows that begin with ``bulvgen:`` name items of the sign-off run. Rows that begin with ``library:`` are the project's own and name each cell, view, bench, fault and review case that is not built yet, each path through a pass device that static timing leaves outside its bounds, and each shortcoming of the sign-off tool with the project's own check that stands in for it. A row under which nothing fails any longer must be removed. LVS does not judge a tap's ties to the wells inside the tap cell itself. The routed check compares the body of each transistor in the block, so bu_tap's ties are judged there.

Parts not built yet
===================

.. list-table:: Parts not built yet
   :header-rows: 1
   :widths: 15 55 30

   * - kind
     - parts
     - waits for
   * - cells
     - bu_isolo_1, bu_isolo_2, bu_isohi_1, bu_isohi_2, bu_lsup_1, bu_lsup_4, bu_nor2_1, bu_buf_2, bu_conb_1
     - release 0.2
   * - block
     - the 4-16 decoder, with the shifters in their own region on ``unitbu2``
     - the shifters, the isolation cells, bu_nor2_1 and bu_buf_2
   * - benches
     - margin, lsup_vddl, lsup_flip, lsup_powerup, iso_float, block16 and the shifter topology study, and the CMOS decoder of bu_inv_1 and bu_nor2_1 in compare_cmos
     - the cells they measure
   * - faults
     - lsup_output_pullup, lsup_other_pullup, iso_enable_verilog
     - the cells and views they are planted in

The second design review, recorded in the project's design review table, set two requirements on parts that are not built yet. Each stands in ``signoff/pending`` until its part is built and meets it.

Static current of shifter candidates
   The shifter topology study measures the VDDH current of each candidate in both settled states, at each corner. A candidate with a conducting path from VDDH in either settled state is rejected. The limit is set near the off-state leakage of the candidate's high-side devices.

Shifter pull-up budget at the least VDDL
   While one side of a shifter is being pulled down, the pull-up current that remains on that side must be at most half the current of the input device. The study applies this budget at ss with VDDL at 0.45 V, down to which the specification row lsup_least_vddl requires the shifters to flip, and not at the nominal VDDL. The chosen topology must flip in all 30 mismatch samples at the nominal VDDL at both tt and ss.

Studies
=======

The study in this section chose the sizing of bu_inv_1. The decoder benches that sign-off runs are described in the decoder studies.

Inverter sizing
---------------

bu_inv_1 is sized from simulations of extracted layouts, because the on currents of the section Device currents do not predict its switching point. The first sizing, one nfet finger of 0.42 um and two pfet fingers of 0.63 um, had a switching point of 312.2 mV at tt and 295.3 mV at ss. The sizing now drawn carries less than half the on current in its pull-up than in its pull-down, yet its switching point still lies above VDDL/2 at both corners.

Twelve candidates were drawn by the inverter generator, with one or two nfet fingers of 0.42 um and one or two pfet fingers of 0.42, 0.525 or 0.63 um, all 0.15 um long. A candidate is named by its sizes, so inv_n2x420_p1x525 has two nfet fingers of 0.42 um and one pfet finger of 0.525 um. Each layout is extracted by ``signoff extract`` and simulated at both corners with VDDL at 0.5 V and gmin at 1e-15 S.

.. list-table:: Figures of the sizing study
   :header-rows: 1
   :widths: 25 75

   * - figure
     - definition
   * - switching point
     - input voltage at which the output equals the input in a DC sweep, which a self-biased operating point matched within 1 uV on every candidate
   * - FO4 delay
     - mean of tphl and tplh at 50% of VDDL, with the candidate driven through a copy of itself from a ramp and loaded by four copies of itself whose outputs are open
   * - energy per cycle
     - energy drawn from the supply of the candidate under test over one rise and one fall of its input
   * - mean leakage
     - mean of the VDDL power with A low and with A high

A first run with 1 ms holds finds the delays at the corner. The measured run then uses ramps of twice the mean delay and holds of twenty times the slower edge, so that its length follows the corner, and it is refused if the output is not within 1% of its rail at the end of each hold.

The candidate whose switching point at ss lies nearest VDDL/2 is chosen, unless its FO4 delay exceeds that of the first sizing by more than 20% at either corner. Switching points within 1 mV of each other are a tie, which goes to the smaller area and then to the lower mean leakage at tt. The figures below were made by ``make inverter-sizing`` with four ngspice processes.

.. list-table:: Inverter sizing candidates at VDDL 0.5 V
   :header-rows: 1
   :widths: 22 10 11 11 11 11 12 12

   * - candidate
     - area (um2)
     - switching point at tt (mV)
     - switching point at ss (mV)
     - FO4 delay at tt (ns)
     - FO4 delay at ss (ns)
     - energy per cycle at tt (fJ)
     - mean leakage at tt (pW)
   * - inv_n1x420_p1x420
     - 3.2844
     - 286.7
     - 269.5
     - 72.0
     - 7852.8
     - 1.386
     - 0.776
   * - inv_n1x420_p1x525
     - 3.2844
     - 294.1
     - 282.1
     - 63.1
     - 6082.0
     - 1.484
     - 1.41
   * - inv_n1x420_p1x630
     - 3.2844
     - 297.1
     - 285.2
     - 60.7
     - 5820.7
     - 1.577
     - 1.82
   * - inv_n1x420_p2x420
     - 3.2844
     - 301.9
     - 279.7
     - 63.1
     - 6595.6
     - 1.894
     - 1.49
   * - inv_n1x420_p2x525
     - 3.2844
     - 309.4
     - 292.3
     - 59.8
     - 5655.9
     - 2.087
     - 2.76
   * - inv_n1x420_p2x630
     - 3.2844
     - 312.2
     - 295.3
     - 60.8
     - 5700.9
     - 2.271
     - 3.59
   * - inv_n2x420_p1x420
     - 3.2844
     - 271.2
     - 259.2
     - 88.3
     - 9804.5
     - 2.067
     - 0.832
   * - inv_n2x420_p1x525
     - 3.2844
     - 278.6
     - 271.8
     - 72.5
     - 6976.4
     - 2.166
     - 1.46
   * - inv_n2x420_p1x630
     - 3.2844
     - 281.7
     - 274.9
     - 66.8
     - 6401.5
     - 2.261
     - 1.88
   * - inv_n2x420_p2x420
     - 3.2844
     - 286.7
     - 269.5
     - 61.8
     - 6638.9
     - 2.475
     - 1.55
   * - inv_n2x420_p2x525
     - 3.2844
     - 294.1
     - 282.1
     - 54.5
     - 5181.2
     - 2.668
     - 2.81
   * - inv_n2x420_p2x630
     - 3.2844
     - 297.1
     - 285.2
     - 52.8
     - 4992.7
     - 2.852
     - 3.65

inv_n2x420_p2x420 is chosen and drawn as bu_inv_1. Three candidates were refused for delay, inv_n2x420_p1x420 at both corners and inv_n1x420_p1x420 and inv_n2x420_p1x525 at ss. Among them inv_n2x420_p1x420 has the switching point nearest VDDL/2 at ss, 259.2 mV, and inv_n1x420_p1x420 has the chosen cell's switching point at ss with one finger in each row.

.. list-table:: bu_inv_1 against the first sizing
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - first sizing
     - bu_inv_1
     - change
   * - switching point at tt
     - 312.2 mV
     - 286.7 mV
     - 25.5 mV nearer VDDL/2
   * - switching point at ss
     - 295.3 mV
     - 269.5 mV
     - 25.8 mV nearer VDDL/2
   * - FO4 delay at tt
     - 60.8 ns
     - 61.8 ns
     - +1.6%
   * - FO4 delay at ss
     - 5.70 us
     - 6.64 us
     - +16.5%
   * - tphl and tplh at ss
     - 6.08 and 5.32 us
     - 5.39 and 7.89 us
     - −11% and +48%
   * - energy per cycle at tt
     - 2.271 fJ
     - 2.475 fJ
     - +9.0%
   * - leakage at tt, A low and A high
     - 0.114 and 7.07 pW
     - 0.228 and 2.87 pW
     - ×2 and −59%
   * - area
     - 3.2844 um2
     - 3.2844 um2
     - none

At ss every leakage figure of the study is below 0.002 pW. At gmin 1e-15 S a drain junction reverse-biased by 0.5 V carries 0.5 fA, about the whole A-low figure of a one-finger nfet, so the leakage at ss measures the simulator's conductance floor as much as the devices, and the choice does not use it.
