DAC
===

The DAC is a differential top-plate array of ``cap_mim_m3_1`` units, 1.0 um x 1.0 um drawn
(2.645 fF in the kit at tt). Each side has a main array for bits 7 to 3 (32, 16, 8, 4 and 2 units)
and a sub-array for bits 2 to 0 (8, 4 and 2 units) behind a bridge capacitor that attenuates by 1/8.
Every bit is split into two halves of whole units, an upper half (H) reset to VDDG and a lower half
(L) reset to VSS. A decision that finds the P top plate above the N one takes the H half of that bit
on P to VSS and the L half on N to VDDG, so the differential falls by the bit's weight and the common
mode stays where the bridge put it. One unit on the main array is 4 LSB. The attenuation units on VSS
set the full scale to +-420 mV at 1.8 V.

The cell is ``tsense.dac.dac()``, drawn from two primitives of the library, the main array
(``caparray_u1_dacmain``) and the sub-array (``caparray_u1_dacsub``), both signed off on their own in
``signoff/primitives.toml``. The N side is the mirror image of the P side about the cell's centre line.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - P7H, P7L ... P0H, P0L
     - bottom plates of the P side's bit halves, H reset to VDDG, L to VSS
   * - N7H, N7L ... N0H, N0L
     - the same for the N side
   * - TP, TN
     - top plates, to the sampling switches and the comparator
   * - VSS
     - shield, attenuation units, dummies and the p+ rings

The sub-array's top plates SP and SN are labelled in the cell and exported to benches as probes.

Layout
------

Each array is a grid of identical tiles. A unit's metal3 plate encloses the MIM by 0.14 um (capm.3),
and plates of different strips are 1.2 um apart, which keeps every MIM 1.34 um from unrelated metal3
(capm.11). The pitch is 2.48 um both ways. The units of a group lie in column strips. Two plates of one
strip are joined by an 800 nm neck, narrower than the plate. With full-width joins the metal4 rows
coupled more to long strips than to short ones, and bit 7 came out 0.45% heavier per unit than bit 3,
which gave 0.18 LSB of DNL at the major carry on the R+C extraction (``signoff sim signoff/tsense.toml
dnl --corner tt`` on the layout of 9060b5c). A trial build with 400 nm necks, not committed, reversed
the error (-0.38%), and 800 nm (bb241e2) leaves the five main bits within 0.07% of each other per
unit.

Bits 7 to 3 are placed about the array's centre column, H halves from the top edge and L halves from
the bottom edge (``asaprim.primitives.capacitor.split_columns``), so the H and L halves of every bit
have their centroids on the centre line, mirrored about the middle row. A decision moves an H half on
one side and an L half on the other, so a linear gradient along either axis cancels in the differential
step. The 210 attenuation units fill the rest of the main array on VSS and form its outer columns. A
dummy row at the top and at the bottom of every column has its top plate shorted to its own strip by a
metal4 stub, and 12 slots of the outer columns are left without a MIM to trim the full scale. The bits
are thus ringed by the dummy rows above and below and by attenuation units at the sides, which see the
same tiles as a dummy would. The sub-array has its dummy rows only, and its outer columns are bit 2.

Every strip of a bit leaves its array by one edge to a metal2 track in a channel. The top plates are
joined by metal4 rows over the MIM contacts and a spine at each side. A metal2 shield on VSS lies under
every bottom plate, VSS units are tied to it in every gap of their strips, and it reaches the p+ ring of
each array through via1 at both sides. ``make check-layout`` checks the shield on the DAC's GDS
(``asaprim.layout_check --shield``).

The bridge capacitor is two MIMs of 1.05 um x 1.05 um, placed between the sub-array and the main
array. Their metal3 plate is on the main top plate, so the sub-array node sees only the top plates and
no bottom-plate metal over the shield. Two MIMs a little over one unit each follow the unit across the
kit's MIM corners better than one larger MIM, whose edge term moves differently from the unit's. The
plate sits 2 um from the main array's spine, away from the sub-array's outer bit-2 strips. Placed
midway, its extracted coupling to bit 2 (37 aF) reached the top plate without the attenuation and was
2.6% of the charge that bit 2 sends through the bridge. Its size was set from the extracted sub-array
node, each trial read by a one-off transient of its extracted ``dac`` that steps every half in turn, as
the ``dnl`` bench now does. 1.08 um gave +7.0% of attenuation error and 1.035 um -0.38%, then -2.35%
once the bridge had moved. 1.05 um gave -0.29% (9060b5c), and +0.31% once the strips had their necks
(``dac_attenuation`` at bb241e2).

The cell is 8718 um2. It is clean in Magic and KLayout DRC, LVS and R+C extraction in ``signoff run``
(``.ci/run`` at bb241e2).

Top-plate capacitance and full scale
------------------------------------

``python -m tsense.dac_report build/extracted/dac.spice`` sums the extracted capacitors net by net
and solves the charge sharing on the four floating nodes (TP, TN, SP, SN), with the MIM's area
capacitance and width growth read from the kit's nominal, high and low parameter files. The figures
below are from the extraction at bb241e2 (``signoff extract signoff/tsense.toml dac``).

.. list-table:: Per side (P and N agree to the last digit)
   :header-rows: 1

   * - MIM parameters
     - Top plate
     - Sub-array node
     - Full scale at 1.8 V
     - Attenuation from 1/8
   * - nominal (tt, sf, fs)
     - 0.786 pF
     - 49.8 fF
     - +-419.6 mV
     - +0.32%
   * - high (ss)
     - 0.999 pF
     - 62.8 fF
     - +-423.9 mV
     - +1.32%
   * - low (ff)
     - 0.612 pF
     - 39.1 fF
     - +-413.8 mV
     - -1.12%

The plan gave 0.73 pF at tt and 0.95 pF with high passives. The extracted top plate is 7% higher, of
which 80 fF is the top-plate metal to the shield. The sub-array node holds 7.0 fF besides its 14 units
and the bridge, about 3.3 fF of it from its own metal4 rows over the sub-array's bottom plates (part of
each sub-array unit's weight, as on the main array) and 3.0 fF to VSS. The wiring does not follow the
MIM corners, so the attenuation moves by about 1.2% at the MIM corners (about 0.09 LSB on the codes
that end in 0111), and the full scale is lowest with low MIM parameters. The comparator and the
sampling switches will load the top plates further, so the attenuation slots are set again in the
core, at the ff corner.

DNL bench
---------

The ``dnl`` bench runs on the extracted ``dac``. Both top plates float (1e15 Ohm to VDD/2 for the
operating point), every half steps once from its reset level, 1 ns apart, and ``benches/dnl_post.py``
reads the change of TP and TN across each step (``asaprim.dnl``). The weight of a decision is the
change of TP - TN from the two halves it moves. A behavioural SAR loop then takes each of the 512 codes
as the interval of inputs that its nine decisions allow, and gives the code widths, DNL and INL against
the end-point LSB. The bench reads the weights within 1 uV of those with 4 ns between steps and a
20 ps time step. The rows ``dnl_max`` and ``dnl_min`` hold at the five corners, and ``dnl_max_mc``
and ``dnl_min_mc`` over 40 mismatch samples at tt.

.. list-table:: DNL and INL in LSB, ``signoff sim signoff/tsense.toml dnl`` at bb241e2
   :header-rows: 1

   * - Corner
     - DNL max
     - DNL min
     - INL max
     - INL min
     - Full scale
   * - tt, sf, fs
     - +0.040
     - -0.077
     - +0.100
     - -0.100
     - +-419.6 mV
   * - ss (1.62 V)
     - +0.042
     - -0.134
     - +0.179
     - -0.179
     - +-381.7 mV
   * - ff (1.98 V)
     - +0.090
     - -0.020
     - +0.152
     - -0.152
     - +-455.0 mV
   * - tt, 40 samples
     - +0.037 to +0.218
     - -0.035 to -0.267
     - up to +0.271
     - down to -0.267
     - +-419.3 mV to +-419.8 mV

The worst sample is number 25, at the major carry (codes 255 and 256). The own row
``dac_attenuation`` holds the attenuation within 1% of 1/8 at tt (+0.31%). The stretch row
``dac_full_scale`` prints the full scale.

``python benches/dnl_plot.py tt=DIR/tt ss=DIR/ss ff=DIR/ff "tt sample 25=DIR/tt_sample_25" --out
doc/figures/dac_dnl.png``, with DIR the bench's run folder
(``build/signoff/tsense.sim.dnl/spec/dnl``), draws DNL and INL against code. The saw tooth every 8
codes at ss and ff is the attenuation's corner drift. The plot needs matplotlib, from
``pip install -e '.[plot]'``.

Second method
-------------

``python -m tsense.dac_report build/extracted/dac.spice --weights DIR/tt/dnl_weights.csv`` compares
each weight of the bench with the hand sum of the extracted capacitances. At tt on bb241e2 the 16
weights agree within 0.002% (bit 7 209.7485 mV against 209.7481 mV, bit 0 1.6332 mV against
1.6333 mV). ``tests/test_dac_report.py`` holds the comparison to fail at a factor of 2 or a half, 2%
either way and two bits swapped.

Primitive row
-------------

``signoff/primitives.toml`` holds ``dac_ratio_sigma``, the sigma of the error of the ratio of bit 7
(32 units) to bit 3 (2 units) over 40 mismatch samples of the extracted main array, at most 0.35%.
The limit follows from the DNL budget: +-0.5 LSB at three sigma needs 0.167 LSB of DNL sigma at the
major carry, which with about 56 switched units a side allows a unit sigma of 0.49%, and the 32 to 2
ratio then has a sigma of 0.49% x sqrt(1/32 + 1/2) = 0.35%. The extraction with the kit's mismatch
gives 0.265% (``.ci/run`` at 591a6e7). The stretch row ``dac_ratio_systematic`` prints the nominal
ratio error, -0.002% with the necks (``signoff sim signoff/primitives.toml capratio --corner tt`` at
591a6e7). With full-width joins it was +0.45%, from the unequal coupling of long and short strips.

Faults
------

``msb_short_two_units`` moves two units of one bit-7 column onto VSS, one from each half, in the
netlist and in the layout, so bit 7 has 30 units. ``dnl_min`` catches it. A one-off run of the patched
tree at bb241e2 at tt gave -1 LSB, with the 16 codes 248 to 263 missing, and a dnl_max of +0.074 LSB.
``deleted_dac_shield`` draws the arrays without their shield, and ``make check-layout`` catches it
(``bottom plate without a metal2 shield on VSS``).

Crossings
---------

The bench was run once at ``--corner ss --at temp=-20`` and ``--corner ff --at vdd=1.62 --at
temp=120`` at bb241e2. The DAC holds no transistor, so temperature does not move it and the supply only
scales its weights. At ss, -20 C the figures are those of ss. At ff with 1.62 V the full scale is
+-372.3 mV (+-413.7 mV scaled to 1.8 V) and the DNL that of ff. The crossings of passives against
transistors are the ss and ff MIM parameters at the other supply, which the two runs cover. ``signoff
sim`` refuses ``--at cap=low`` for a deck that does not use the parameter.
