===============
Decoder studies
===============

Three benches measure the library's decoders beside two references, the CMOS decoders built from the kit's cells and the 12T LP decoder of the 12T paper's Section 3.1. Sign-off runs each bench on the extracted netlists of the library's cells and of the kit's cells, at the corners that the specification's rows name. ``make studies`` runs all three at both corners and prints what each one measured.

.. list-table:: Benches
   :header-rows: 1
   :widths: 20 55 25

   * - bench
     - measures
     - corners in sign-off
   * - dec_levels
     - every output level of bu_dec2to4_1 and bu_dec2to4i_1 in the four codes
     - tt and ss
   * - compare_cmos
     - delay, energy per transition and leakage of both decoders and of two CMOS decoders of kit cells
     - tt
   * - lp12
     - every output level of the 12T LP decoder in the four codes
     - tt and ss

Set-up
======

Each bench steps the inputs A and B through the twelve ordered changes between distinct codes, in the order 00, 01, 00, 10, 00, 11, 01, 10, 01, 11, 10, 11 and back to 00, with one change every 500 us. An ideal source ramps each input in 10 ns into a pair of bu_inv_1 that drives the decoder's pin, and each output drives the input of one bu_inv_1. Drivers and loads have supplies of their own. In compare_cmos every decoder has its own supply, and each input reaches its pin through a 0 V source, so that the current into each pin is known. The kit's decoders are built from sky130_fd_sc_hd__inv_1 with sky130_fd_sc_hd__nor2_1 for the non-inverting decoder and sky130_fd_sc_hd__nand2_1 for the inverting one, and their cells are joined by ideal wires. After the transient each bench solves the operating point of every code.

``python3 -m bulvgen.studies BENCH`` reads the waveforms and the operating points that the deck wrote, and prints the figures. It finds the twelve changes from the stimulus itself and refuses a run that does not make each of them once. A missing file, an unreadable line or a missing value stops it with an error, and sign-off then counts the run as failed.

Measures
========

Delay
   The time from the later of the changing input pins crossing VDDL/2 to the last crossing of VDDL/2 by an output in the direction of its new value. The figure is the worst over every output that changes in each of the twelve changes. A decoder whose output ends a change more than 10% of VDDL from its rail, or never crosses VDDL/2, has no delay and is reported as not working.

Level
   The voltage of an output ten delays after the later input has switched, where the delay is the worst delay of the reference decoder in the same run. For dec_levels the reference is the decoder itself, and for lp12 it is bu_dec2to4_1, which the 12T LP decoder would replace. Each code is reached by three changes, and the level furthest from its rail among them is kept. A code passes when every output lies within 10% of VDDL of its rail. The level at the operating point is printed beside it with the suffix ``_dc``.

Energy per transition
   The energy over the twelve changes divided by twelve. It counts the energy drawn from the decoder's own supply and, for each input pin that is high after the change, VDDL times the net charge that flowed into the pin during the change. A pin that is low after the change counts nothing and is credited nothing, because the charge that a transmission gate returns to a falling driver flows to VSS and not back to VDDL. The drivers' own supply is not counted. The settled power of the change's final code is taken off over the whole window, so the figure does not grow with the window.

Leakage
   The settled power counted in the same way, from the operating point of each code, and averaged over the four codes.

ngspice finds no operating point of the kit's decoders at ss, where its gmin stepping and source stepping both fail. compare_cmos therefore solves each code twice, first with the kit's decoders unpowered for the library's decoders, and then with every supply on for the kit's. A value taken from an operating point that ngspice reached only by its transient fallback is refused.

Results
=======

The figures below come from ``make studies`` on this machine, which took 64 s of wall time. The spec check of ``signoff run signoff/bulvgen.toml`` runs the same decks and printed the same figures at the corners that it runs.

Decoder levels
--------------

.. list-table:: dec_levels, levels ten delays after the last input switched
   :header-rows: 1
   :widths: 22 10 20 24 24

   * - decoder
     - corner
     - worst delay
     - lowest high level
     - highest low level
   * - bu_dec2to4_1
     - tt
     - 208.4 ns
     - 0.49999 V
     - 9.6 uV
   * - bu_dec2to4i_1
     - tt
     - 210.0 ns
     - 0.49999 V
     - 48.5 uV
   * - bu_dec2to4_1
     - ss
     - 20.86 us
     - 0.5 V
     - 0.07 uV
   * - bu_dec2to4i_1
     - ss
     - 22.22 us
     - 0.5 V
     - 0.32 uV

The specification's figures are the worst of both decoders, dec_levels.high_min_v = 0.49999 V and dec_levels.low_max_v = 48.5 uV at tt. Both stretch rows are met at both corners. Every low that a pfet passes in these decoders is restored by an nfet, so the levels at the operating point differ from those in the window by less than 3 uV.

Comparison with CMOS decoders of kit cells
------------------------------------------

.. list-table:: compare_cmos at tt, non-inverting decoders
   :header-rows: 1
   :widths: 28 18 22 14 18

   * - figure
     - bu_dec2to4_1
     - inv_1 and nor2_1
     - ratio
     - stretch limit
   * - worst delay
     - 207.1 ns
     - 2340 ns
     - 0.0885
     - 0.05
   * - energy per transition
     - 2.555 fJ
     - 2.861 fJ
     - 0.893
     - 0.5
   * - of which from the decoder's supply
     - 0.726 fJ
     - 1.999 fJ
     -
     -
   * - of which into the input pins
     - 1.829 fJ
     - 0.862 fJ
     -
     -
   * - mean leakage
     - 5.586 pW
     - 0.0404 pW
     - 138
     - 1.5

.. list-table:: compare_cmos at tt, inverting decoders
   :header-rows: 1
   :widths: 28 18 22 14 18

   * - figure
     - bu_dec2to4i_1
     - inv_1 and nand2_1
     - ratio
     - stretch limit
   * - worst delay
     - 210.0 ns
     - 2226 ns
     - 0.0943
     - none
   * - energy per transition
     - 2.627 fJ
     - 2.916 fJ
     - 0.901
     - none
   * - of which from the decoder's supply
     - 1.391 fJ
     - 2.062 fJ
     -
     -
   * - of which into the input pins
     - 1.236 fJ
     - 0.854 fJ
     -
     -
   * - mean leakage
     - 9.004 pW
     - 0.0412 pW
     - 218
     - none

The mixed-logic decoders are about eleven times faster than the kit's decoders at tt, but they miss all three stretch rows, which stand in ``signoff/pending``. The kit's cells are built from nfet_01v8 and pfet_01v8_hvt, whose thresholds lie above those of the library's nfet_01v8_lvt and pfet_01v8. The same choice sets the leakage ratio. One off pfet_01v8 finger of 0.63 um carries 7.07 pA at tt (see the library reference's section Device currents), and the mean leakage of bu_dec2to4_1, 5.59 pW, is 11.2 pA from 0.5 V, the current of one or two such fingers. The energies lie within 11% of each other but are drawn in different ways. bu_dec2to4_1 takes most of its energy through its input pins, because its transmission gates and DVL pfets charge the outputs from the inputs, while the kit's decoders take most of theirs from their own supplies. The row decoder_energy_vs_own_cmos waits for a CMOS decoder of bu_inv_1 and bu_nor2_1 and is not measured.

.. list-table:: compare_cmos at ss, library decoders
   :header-rows: 1
   :widths: 28 36 36

   * - figure
     - bu_dec2to4_1
     - bu_dec2to4i_1
   * - worst delay
     - 20.86 us
     - 22.22 us
   * - energy per transition
     - 2.499 fJ
     - 2.556 fJ
   * - mean leakage
     - 0.48 fW
     - 0.73 fW

Neither kit decoder works at ss. At the end of the first change, 500 us after it began, output D1 of the NOR decoder stood at 0.235 V where it should be high, and output I0 of the NAND decoder at 0.299 V, so the bench prints no ratio there. The specification compares the decoders at tt alone for this reason.

12T LP decoder
--------------

The 12T LP decoder is netlisted in the deck from the description of the 12T paper's Section 3.1. Two bu_inv_1 make the complements of A and B. Each output has a pfet and an nfet whose gates share one control input. The pfet passes a data input to the output while the control input is low, and the nfet pulls the output down while it is high. The devices are sized as the library's decoders, nfet_01v8_lvt of 0.42 um and pfet_01v8 of 0.63 um. Its gates are drawn nowhere, so their junctions carry areas from the template's contact column and no wiring.

.. list-table:: Gates of the 12T LP decoder, outputs numbered by code
   :header-rows: 1
   :widths: 20 20 25 35

   * - output
     - the paper's name
     - control input
     - data input passed by the pfet
   * - D0
     - D1
     - A
     - !B
   * - D1
     - D2
     - !B
     - !A
   * - D2
     - D3
     - B
     - A
   * - D3
     - D4
     - !A
     - B

No code passes at either corner, so the binding row lp12_codes is unmet and stands in ``signoff/pending`` with a row for each code. In each code one output must fall to a low that its pfet passes, after it was high in the code before, and no nfet restores that low.

.. list-table:: lp12, the output that misses in each code
   :header-rows: 1
   :widths: 10 10 16 16 16 16 16

   * - code
     - output
     - level at tt
     - level at ss
     - within 10% after, tt
     - operating point, tt
     - operating point, ss
   * - 00
     - D2
     - 0.200 V
     - 0.268 V
     - 128.6 us
     - 77 uV
     - 0.76 mV
   * - 01
     - D0
     - 0.199 V
     - 0.269 V
     - 127.5 us
     - 77 uV
     - 0.76 mV
   * - 10
     - D3
     - 0.200 V
     - 0.268 V
     - 127.7 us
     - 77 uV
     - 0.76 mV
   * - 11
     - D1
     - 0.202 V
     - 0.269 V
     - 128.2 us
     - 77 uV
     - 0.76 mV

The levels are read 2.09 us after the last input switched at tt and 208.6 us at ss, ten delays of bu_dec2to4_1. At tt the low reaches 10% of VDDL after about 128 us, some 600 times the delay of bu_dec2to4_1, and at ss it is still above 0.25 V when the next change comes 500 us later. Given unlimited time every code passes, as the operating points show. The 12T paper reports a 60.72% power saving against CMOS at 1.8 V in a 45 nm kit, which this study neither checks nor relies on.
