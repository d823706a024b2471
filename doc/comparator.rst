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
time step makes decisions near the threshold scatter, so every comparator bench limited the step
to 20 ps or less, and the noise bench to its 40 ps noise samples (the memory and delay benches have
since gone to 50 ps and 25 ps, see Bench time below). These flips come from one-off ngspice runs of a ramp deck (+-3 mV, 0.1 mV a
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
LSB to 0.05 LSB. Those runs still read the ramp where CLK fell, which adds about 0.08 LSB to both
(doc/duty_cycle.rst). The bench figures below read it where CLK rises.

Output timing
-------------

The first RDY was the NAND of AP and AN. At the latch's metastable point both nodes sit near 0.84 V,
so that NAND read 1.59 V while both outputs were still low. On the schematic at tt, after an opposite
decision at 1 nV, it rose 381 ps after CLK and OUTN crossed some 225 ps later. The SAR clocks on RDY,
so it would have taken a stale decision near every code edge.

RDY is now taken from the output latch. QP = NAND(BP, OUTN) falls only when AP has resolved low and
OUTN has risen, and QN likewise on the other side, so RDY = NAND(QP, QN) rises two gate delays after
the later output. At the metastable point RDY stays at 0 V (``tests/test_ready_metastable.py``).

The ``delay`` bench holds this over the inputs that matter. For each sign it first finds the threshold
by bisection over the full scale (24 steps, to 3e-5 LSB), with the input of the evaluation before each
trial 2 LSB on the other side of the trial, so every trial reverses the previous decision. It then
takes trials at 2, 1, 0.3, 0.1, 0.01 and 0.001 LSB past the threshold, with 6 ns to decide. The own
binding row ``comparator_ready_after_output`` is the least time from the later output crossing to RDY
over all twelve trials, at least 0 ps. It is written this way round because signoff fails a figure
that meets a lone maximum of 0 ps only by being negative. ``asaprim.measure.decision_delays`` now
fails where an output holds through a reversed decision, so a comparator that stops deciding can no
longer read 0 ps.

CLK-to-RDY at 0.1, 0.01 and 0.001 LSB is fitted to t0 + tau ln(1 V / vin) for each sign
(``asaprim.measure.metastability_fit``). The fitted tau agrees with the regeneration bench within
about 10% at every corner (79.95 ps against 89.39 ps at tt, 123.4 ps against 135.22 ps at ss, in the run
below), which is the second method for this figure. From the fit, a decision at ss takes longer than
the 5 ns per-bit share of the plan's 45 ns for nine decisions only below 1.2e-8 LSB (about 20 pV).
With the comparator noise of 0.1763 LSB at ss, the chance that one decision taken with the input
exactly at a code edge comes that close is erf(v / (sqrt(2) sigma)) = 5.4e-8
(``asaprim.analysis.overrun_probability``), and for an input spread evenly over the full scale it is
2.4e-8 per conversion summed over the nine decisions (``overrun_probability_uniform``).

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

From ``.ci/run`` on a clean clone of commit 3241ba4 with an empty HOME on 2 cores (2026-12-23), which
runs ``signoff run`` on both configurations with R and C extraction (``parasitics = "rc"``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - comparator_noise (LSB, at most 0.5)
     - 0.1314
     - 0.1763
     - 0.1592
     - 0.158
     - 0.1235
   * - hand estimate from the ``.noise`` run (LSB)
     - 0.1572
     - 0.2096
     - 0.1419
     - 0.1741
     - 0.1482
   * - comparator_memory (LSB, at most 0.25)
     - 0.055
     - 0.055
     - 0.055
     - 0.105
     - 0.055
   * - comparator_ready_after_output (ps, at least 0)
     - 511.4
     - 732.0
     - 379.1
     - 524.2
     - 507.3
   * - comparator_offset_margin (mV, -30 to 30)
     - -10.924
     - -6.382
     - -18.544
     - -13.641
     - -8.747
   * - regeneration tau (ps)
     - 89.39
     - 135.22
     - 59.06
     - 90.54
     - 91.23
   * - metastability fit tau (ps)
     - 79.95
     - 123.4
     - 52.74
     - 82.58
     - 79.13
   * - CLK to RDY, 2 LSB past the threshold (ps)
     - 1837
     - 2694
     - 1320
     - 1828
     - 1907
   * - input below which CLK to RDY exceeds 5 ns (LSB)
     - 1.0e-17
     - 1.2e-08
     - 8.2e-31
     - 3.1e-17
     - 1.8e-17

The offset over 40 mismatch samples at tt lies between -20.90 mV and -1.26 mV as mean less and plus
three sigma. The nominal offset is -10.9 mV at tt and -18.5 mV at ff, against -0.84 mV with C alone.
With R extracted, the input and tail wiring are no longer balanced. In one-off runs of a bisection deck
at tt on the extracted netlist before the row change, with the resistors of one group of nets scaled
by 1e-3 in turn by a script outside the repository, all resistors gave -0.99 LSB against -7.48 LSB
with them, INP and INN alone -4.58 LSB and the tail alone -5.59 LSB. The gate paths are about 600 Ohm
on the INP side and 670 to 770 Ohm on the INN side, and the kickback at CLK rising drops across
them unequally. The common-centroid pair issue redraws the pair's buses symmetrically. The own row
``comparator_offset_margin`` (at most 30 mV either way, from the 40 mV left past the documented transfer
at a 3-sigma skew, less 10 mV for the random offset) holds at every corner. Regeneration tau, the
offset over samples and the delays are stretch rows. The cell is clean in DRC, LVS and extraction in
the same run, and the faults ``deleted_guard_ring`` and ``narrow_input_device`` are caught.

Fault narrow_input_device
-------------------------

``tests/faults/narrow_input_device.patch`` holds three of the four INP fingers off on VSS, in the
netlist template and the layout, so LVS still matches and one input device switches at a quarter of
its width. In one-off runs of ``signoff sim signoff/tsense.toml BENCH --corner tt --samples 0`` on a
patched clone of 3241ba4 it moves the offset from -10.9 mV to +148.3 mV, the noise from 0.131 LSB to
0.151 LSB, CLK to RDY at 2 LSB from 1837 ps to 2155 ps and the fitted tau from 80 ps to 98 ps, while
RDY still follows the outputs by 511 ps. The noise row cannot see it, and ``comparator_offset_margin``
catches it (the faults check of the run above).

Crossings
---------

The figures in this section are from the C-only extraction of commit 580416e and were not rerun with R
and C. The shortest benches were run once outside CI at the two crossings of the specification's corners,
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
colder. This crossing is what made the memory bench decide over 8 ns and the noise bench over 6 ns
(4.5 ns since the noise bench was shortened for the R+C netlist, see below).
With 2 ns to decide, inputs under about 0.4 mV were still undecided when CLK fell, the output latch
kept the last decision, and the noise bench saw every decision high.

The regeneration tau is fitted on abs(AP - AN) between 100 mV and 400 mV after CLK rises, where the
local time constant is flat at every corner, and the fit is refused where the two halves of that
window differ by more than 30%. Below 100 mV the extracted latch is still handing over from the input
pair, and at fs the local tau there is 130 ps against 81 ps above. The tau was compared once with a
second method: C/G of the latch at its metastable point (CLK high, INP = INN), from the differential
admittance at the regeneration frequency. On the schematic at tt the transient fit gives 23.4 ps and
C/G gives 17.58 fF / 0.844 mS = 20.8 ps, a ratio of 1.12 (``pytest -s tests/test_regen_second_method.py``
at commit f7a6eb4, the comparator drawn as at 3241ba4).
The transient is slower because the latch regenerates while DP and DN are still falling, where the
static point has them near ground. Extraction adds about as much wiring capacitance to AP and AN as
the devices give at the metastable point, so tau at tt grows from 23.4 ps on the schematic to the
extracted figure in the table.

Noise bench
-----------

The ``noise`` bench (``benches/noise_bench.py``) first finds the bias at the integration phase, and the
50% point without noise by bisection over the full scale, +-256 LSB, to 0.008 LSB. A ``.noise`` run of
every device of the extracted netlist at that bias gives its drain current density at 1 GHz, and the
hand estimate takes the input pair's densities and transconductances with the time DP and DN take to
fall one latch threshold. A current source of white Gaussian samples, sized from each device's density,
is then placed in parallel with its channel, and 40 decisions are taken at each of nine levels spaced at
half the hand estimate around the 50% point, with 4.5 ns to decide in a 6.5 ns period. A probit fit of the decision
probabilities gives the figure.

ngspice 45 draws ``trnoise`` afresh on every run whatever the seed, so the sources are ``trrandom``
Gaussian samples held for 40 ps, which repeat with the deck's ``.option seed``. Held samples of rms
sigma every T give a one-sided density of 2 sigma^2 T below 1/T, which is also the density of
``trnoise`` at that step. That sizing was checked against a simulated RC:
``tests/test_noise_fit.py::test_sample_rms_against_a_simulated_rc`` reads a variance of 4.02e-9 V^2
against S R / (4 C) = 4.00e-9 V^2.

With R and C extracted the 8 ns period and 20 ps samples took 741 s a corner, which CI cannot
hold at five corners. In one-off ``signoff sim`` runs at tt of copies of the bench, 20 ps and 8 ns gave
0.1256 LSB, 40 ps and 8 ns 0.1909 LSB, 20 ps and 6.5 ns 0.1499 LSB, and 40 ps and 6.5 ns 0.1313 LSB in
329 s. The spread is that of 360 decisions with one seed, so the bench keeps the last setting. At ss a
decision at 0.001 LSB takes 3.1 ns (delay bench), inside the 4.5 ns window.

In the run above the bench figure is 0.83 to 1.12 times the hand estimate (0.1235 against 0.1482 LSB at
fs, 0.1592 against 0.1419 LSB at ff). The hand estimate counts only the input pair and ends the integration at a
fixed fall of one threshold on DP and DN, while the transient has every device's noise and the real
hand-over to the latch. We have not split the difference between those two causes. The bench prints
the ratio as ``noise_over_hand`` and fails outside 0.67 to 1.5, which a factor of two in the source
sizing or the fit would leave at every corner (tests/test_noise_bench.py).

Bench time
----------

Review C2 gives the five comparator benches 20 core-minutes of CI. Read from the file times in the run
folders of ``.ci/run`` at 42222c3 (2 cores, alone on the machine), they took 64 core-minutes: ``noise``
1959 s over five corners, ``offset`` 817 s over 45 runs, ``delay`` 498 s, ``hysteresis`` 460 s and
``regen`` 124 s.

The largest time step was the cheapest lever. The decks of those run folders were rerun in ngspice
with only the largest step changed, and read with the benches' own post scripts (a one-off script
outside the repository). Its reruns at the old step repeat the CI figures except the delay bench at ss
and ff, by up to 16 ps in ``output_ps`` at ff, for a reason not found, so each change below compares
runs of one kind: reruns with reruns, and for the delay bench ``signoff sim signoff/tsense.toml delay``
on a copy at 25 ps with the CI run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Step
     - Change at the five corners
     - Kept
   * - ``hysteresis``
     - 20 ps to 50 ps
     - ``hysteresis_lsb`` unchanged at ss, ff, sf and fs, 0.055 to 0.105 LSB at tt, one ramp step;
       rising and falling flips moved up by as much as 0.14 mV
     - 50 ps
   * - ``delay``
     - 10 ps to 25 ps
     - ``output_ps`` at most 2 ps shorter, ``ready_after_output_ps`` at most 0.2 ps longer,
       ``metastable_tau_ps`` at most 0.7 ps apart (123.4 against 122.7 ps at ss)
     - 25 ps
   * - ``offset``
     - 20 ps to 50 ps
     - ``offset_mv`` 0.03 to 0.23 mV less negative in all 15 runs (five corners, ten samples), one
       way, against 0.17 mV a ramp decision
     - 20 ps

In ``.ci/run`` at 790b7fe the hysteresis bench took 212 s and the delay bench 267 s over their five
corners, against 460 s and 498 s, and the five comparator benches 57 core-minutes. The memory figure
read 0.105 LSB at tt and sf and 0.055 LSB at ss, ff and fs, the same worst of 0.105 LSB at sf as with
20 ps.

The memory figure is quantised to the ramp's 0.05 LSB a decision, so one step is the bench's own
resolution; the same 100 ps deck gave 0.054 LSB at ff in that rerun and 0.105 LSB in ``signoff sim
signoff/tsense.toml hysteresis`` on the same netlist, so a step either way is what the bench can
tell. The offset moved one way in every run, which is a bias and not a scatter, so that bench keeps
its 20 ps.

The noise bench takes half of the comparator time, and most of it is the run with noise: its
``trrandom`` sources set a breakpoint every 40 ps, and after each one ngspice cuts its step, so the
run takes about 4.6 time points in each 40 ps (14813 in the first 130 ns at ss, against 3512 with the
sources left out). A design with fewer decisions was tried: no level at the 50% point, six levels at
+-1, +-1.5 and +-1.75 hand estimates with 45 decisions each, whose Fisher information gives sigma the
same standard error as the nine levels when the 50% point of the noisy decisions sits on the
noiseless threshold. In ``signoff sim signoff/tsense.toml noise`` on a copy of 0be9bb1 it took 295 s a
corner against 392 s, and read 0.1336 to 0.1899 LSB against 0.1235 to 0.1763 LSB. The noisy 50% point
sits 0 to 0.47 sigma above the noiseless one, though (``mu_lsb`` against the search threshold in the
CI run at 42222c3), and with it up to 0.5 hand estimates off, no symmetric design of levels on a
quarter-hand grid beats the nine levels by more than 5% of the decisions at no larger error. The
bench keeps its nine levels.

