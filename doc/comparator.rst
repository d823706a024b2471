Comparator
==========

The comparator is a StrongARM latch followed by a buffered SR latch. While CLK is low the reset pfets
pull the latch nodes AP and AN and the input-pair drains DP and DN to VDD. When CLK rises the tail switches on, the input pair discharges DP and DN
at a rate set by INP and INN, and the cross-coupled nfets and pfets regenerate the difference on AP
and AN. INP above INN pulls AN low. Each latch node drives one inverter (BP from AP, BN from AN), and
a NOR latch (OUTP = NOR(BP, OUTN), OUTN = NOR(BN, OUTP)) holds the decision through the next reset.
RDY is a completion signal. QP = NAND(BP, OUTN) and QN = NAND(BN, OUTP) fall only once the output
latch holds the state that the resolved latch node sets, and RDY = NAND(QP, QN). RDY is low during
reset and rises only after both outputs have crossed to the new decision. The equalizers join AP to AN
in both halves, and AP to DP and AN to DN, so the reset leaves the four nodes at one voltage.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - differential input, common mode near VDD/2
   * - CLK
     - input
     - low: reset; high: decide
   * - OUTP, OUTN
     - output
     - output latch, OUTP high when INP was above INN; valid when RDY rises
   * - RDY
     - output
     - high once the outputs hold the new decision, low during reset
   * - VDD, VSS
     - supply
     - VSS is also the substrate, tied through the p+ guard ring

Devices
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W x fingers / L (um)
   * - input pair M1, M2
     - nfet_01v8, ABBA common centroid, one dummy each end
     - 4.0 x 4 / 0.30 each side
   * - tail M0
     - nfet_01v8, split in two halves
     - 4.0 x 2 / 0.15
   * - latch nfets M3, M4
     - nfet_01v8, dummies at the ends
     - 2.0 x 2 / 0.15 each side
   * - latch pfets M5, M6
     - pfet_01v8
     - 2.0 x 2 / 0.15 each side
   * - reset M7 to M10
     - pfet_01v8
     - 1.0 / 0.15
   * - equalizers M29 (AP-AN, two), M30 (AP-DP, AN-DN)
     - pfet_01v8, one of each in each half
     - 1.0 / 0.15
   * - buffers M11 to M14
     - nfet_01v8, pfet_01v8
     - 1.0 / 0.15
   * - NOR latch M15 to M18, M25 to M28
     - nfet_01v8; pfet_01v8 for the series pull-ups
     - 1.0 / 0.15; 2.0 / 0.15
   * - completion NANDs M31 to M38 (QP, QN), ready NAND M19 to M24
     - nfet_01v8, pfet_01v8
     - 1.0 / 0.15

The input pair was sized for noise with a first hand estimate (``asaprim.analysis.strongarm_noise``).
Each input device's drain noise is integrated on its drain node for the time that node takes to fall
one nfet threshold, which gives sigma^2 = 4 kT gamma (Id/gm) / (C Vth). At SS (120 C, 1.62 V) the
estimate was 0.27 LSB against the 0.25 LSB design target and the 0.5 LSB row, and the noise bench
below puts the extracted figure at SS under the target.

Output latch and memory
-----------------------

The first layout drove a NAND SR latch straight from AP and AN. Its input capacitance depends on the
state the latch holds, so the threshold followed the previous decision. A ramp up and then down gave
flips at +3.5 mV and -3.5 mV on the schematic at tt, and at +0.65 mV and -1.75 mV on the extracted
layout. With one inverter on each latch node, whose load during reset is the same whatever the output
holds, the schematic flips moved to within 0.03 mV of each other. That run also showed that a 100 ps
time step makes decisions near the threshold scatter, so every comparator bench now limits the step
to 20 ps or less. These flips come from one-off ngspice runs of a ramp deck (+-3 mV, 0.1 mV a
decision, 4 ns period) outside the repository, on ``build/spice/comparator.spice`` and, for the
extracted pair, on a netlist from ``signoff sim signoff/tsense.toml offset`` of that layout in the
previous session. None of them is a bench of the repository.

The memory row (``comparator_memory``, at most 0.25 LSB, our own) first finds the threshold by bisection
over the full scale, +-256 LSB, to 0.125 LSB. It then takes the flips of a 0.05 LSB per decision ramp up
and then down over +-1.5 LSB about that threshold, with 8 ns to decide and 2 ns to reset, and pairs each
decision with the input where CLK rose. At the crossing of ss with -20 C the first buffered layout left
a difference of about 2 mV between AP and AN at the end of a 2 ns reset, which pointed the same way as
the last decision. The equalizers tie AP, AN, DP and DN together during the reset. In one-off runs of
the same ramp deck with 8 ns to decide, on netlists from ``signoff sim signoff/tsense.toml regen
--corner ss --at temp=-20`` before and after the change, they took the memory at that crossing from 0.25
LSB to 0.05 LSB. Those runs still read the ramp where CLK fell, which adds about 0.1 LSB to both
(doc/duty_cycle.rst). The bench figures below read it where CLK rises.

Output timing
-------------

RDY rises as soon as AP or AN falls, while the output that has to rise waits for the other output to
fall and then charges through two series pfets. The outputs are therefore settled only some time after
RDY. The row ``comparator_output_after_ready`` gives that time at a 2 LSB input. The SAR logic must
take each decision no earlier than that after RDY, and ``plan:cell:sar`` in ``signoff/pending``
carries that rule. The NOR pull-ups were widened from 1 um to 2 um to shorten it.

Layout
------

The layout is built from the MOS row that the stack and pair primitives use, in four rows: the input
pair with the tail halves on either side, the latch nfets, the pfets inside an n+ tap ring, and the
buffer, output latch and ready nfets. Every row but the input row is drawn as a left half and again
mirrored with the P and N nets swapped, so AP and AN, DP and DN, and OUTP and OUTN see the same
wiring. Metal1 buses run along each row and end in a central channel of metal2 trunks, and a net with
trunks on both sides is joined by a metal3 strap above the rows. A p+ tap ring tied to VSS surrounds
the whole cell. Ports are labelled on metal1 buses (INP, INN, VDD, VSS) and on metal2 trunks (CLK,
RDY, OUTP, OUTN).

The channel order follows what the extracted offset showed.

- CLK has its trunk on the mirror axis, with an empty slot across from RDY.
- BP and BN, held low by their inverters, sit between the latch-node trunks and the output trunks.
- The output straps are the lowest and span only the inner slots. Every latch-node trunk runs up to
  the last strap, so each one has its mirror image as a neighbour all the way up.
- The tail's CLK gate bus lies between the INP and INN buses, so CLK couples into both inputs alike.

With every extracted capacitor replaced by the mean of itself and its mirror image, the threshold at tt
moved from -1.76 mV to 0.03 mV, so the systematic offset comes from the wiring alone (a one-off run of
the ramp deck on the tt netlist from ``signoff sim signoff/tsense.toml hysteresis``, before the trunk
and strap changes, with a script outside the repository rewriting the capacitors). The trunk and
strap changes above took it to -0.84 mV at tt (``signoff sim signoff/tsense.toml offset --samples 0
--corner tt``). The two-point trim of the sensor removes a fixed
offset, and the random offset is several times larger.

Figures
-------

From ``signoff run signoff/tsense.toml`` on the extracted layout, at commit 580416e with the change
to ``asaprim.measure.decisions`` that reads a ramp where CLK rises (run on 2026-12-23, 8 cores):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - comparator_noise (LSB, at most 0.5)
     - 0.166
     - 0.191
     - 0.154
     - 0.200
     - 0.151
   * - hand estimate from the ``.noise`` run (LSB)
     - 0.162
     - 0.210
     - 0.156
     - 0.177
     - 0.149
   * - comparator_memory (LSB, at most 0.25)
     - 0.008
     - 0.009
     - 0.047
     - 0.052
     - 0.008
   * - regeneration tau (ps)
     - 78.6
     - 127.6
     - 48.6
     - 78.4
     - 83.2
   * - CLK to RDY, 2 LSB input (ps)
     - 654
     - 1104
     - 407
     - 608
     - 739
   * - CLK to settled outputs, 2 LSB input (ps)
     - 1035
     - 1642
     - 694
     - 1006
     - 1114
   * - outputs settled after RDY (ps)
     - 381
     - 538
     - 288
     - 399
     - 374

The offset over 40 mismatch samples at tt lies between -9.21 mV and +7.49 mV as mean less and plus
three sigma, and the nominal offset is -0.84 mV (``signoff sim signoff/tsense.toml offset --samples 0
--corner tt``). Regeneration tau, offset and the delays are stretch rows. The cell is 1143 um^2 and
clean in DRC, LVS and extraction in the same run, and the fault ``deleted_guard_ring`` is caught.

Crossings
---------

The shortest benches were run once outside CI at the two crossings of the specification's corners,
with ``signoff sim signoff/tsense.toml BENCH --corner ss --at temp=-20`` and ``--corner ff --at
vdd=1.62 --at temp=120``, on the same layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, -20 C
     - ff, 1.62 V, 120 C
   * - regeneration tau (ps)
     - 281.4
     - 89.1
   * - comparator_memory (LSB, at most 0.25)
     - 0.008
     - 0.009
   * - comparator_noise (LSB, at most 0.5)
     - 0.116
     - 0.239
   * - CLK to settled outputs, 2 LSB input (ps)
     - 2201
     - 1141
   * - outputs settled after RDY (ps)
     - 602
     - 402

Both crossings meet the rows. The cold slow crossing has the slowest latch. Its tau is 2.2 times that
of ss at 120 C, because at -20 C and 1.62 V the cross-coupled pair has little overdrive left at the
metastable point. The noise is lower there, since the integration is longer and the devices are
colder. This crossing is what made the memory bench decide over 8 ns and the noise bench over 6 ns.
With 2 ns to decide, inputs under about 0.4 mV were still undecided when CLK fell, the output latch
kept the last decision, and the noise bench saw every decision high.

The regeneration tau is fitted on abs(AP - AN) between 100 mV and 400 mV after CLK rises, where the
local time constant is flat at every corner, and the fit is refused where the two halves of that
window differ by more than 30%. Below 100 mV the extracted latch is still handing over from the input
pair, and at fs the local tau there is 130 ps against 81 ps above. The tau was compared once with a
second method: C/G of the latch at its metastable point (CLK high, INP = INN), from the differential
admittance at the regeneration frequency. On the schematic at tt the transient fit gives 31.7 ps and
C/G gives 19.95 fF / 0.838 mS = 23.8 ps, a ratio of 1.33 (``pytest -s tests/test_regen_second_method.py``).
The transient is slower because the latch regenerates while DP and DN are still falling, where the
static point has them near ground. Extraction adds about as much wiring capacitance to AP and AN as
the devices give at the metastable point, so tau at tt grows from 31.7 ps on the schematic to the
extracted figure in the table.

Noise bench
-----------

The ``noise`` bench (``benches/noise_bench.py``) first finds the bias at the integration phase, and the
50% point without noise by bisection over the full scale, +-256 LSB, to 0.008 LSB. A ``.noise`` run of
every device of the extracted netlist at that bias gives its drain current density at 1 GHz, and the
hand estimate takes the input pair's densities and transconductances with the time DP and DN take to
fall one latch threshold. A current source of white Gaussian samples, sized from each device's density,
is then placed in parallel with its channel, and 40 decisions are taken at each of nine levels spaced at
half the hand estimate around the 50% point, with 6 ns to decide. A probit fit of the decision
probabilities gives the figure.

ngspice 45 draws ``trnoise`` afresh on every run whatever the seed, so the sources are ``trrandom``
Gaussian samples held for 20 ps, which repeat with the deck's ``.option seed``. Held samples of rms
sigma every T give a one-sided density of 2 sigma^2 T below 1/T, which is also the density of
``trnoise`` at that step. That sizing was checked against a simulated RC:
``tests/test_noise_fit.py::test_sample_rms_against_a_simulated_rc`` reads a variance of 4.02e-9 V^2
against S R / (4 C) = 4.00e-9 V^2.

The bench figure is 0.91 to 1.13 times the hand estimate (0.191 against 0.210 LSB at ss, 0.200
against 0.177 LSB at sf). The hand estimate counts only the input pair and ends the integration at a
fixed fall of one threshold on DP and DN, while the transient has every device's noise and the real
hand-over to the latch. We have not split the difference between those two causes. The agreement is
close enough to rule out a factor of two in the source sizing or the fit.
