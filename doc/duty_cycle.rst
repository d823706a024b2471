Comparator duty cycle
=====================

The StrongARM comparator evaluates while CLK is high and resets AP, AN, DP and DN to VDD while CLK is
low. During the reset, pfet equalizers gated by CLK also join AP to AN, AP to DP and AN to DN, so the
four latch nodes are tied together. AP and AN drive the NOR output latch through the inverters BP and
BN. At a fixed clock period the duty cycle, the fraction of the period with CLK high, shares the period
between the two phases.

We follow the method of *A Systematic Approach to Determining the Duty Cycle for Regenerative
Comparator Used in WSN*, Sections IV-A to IV-C. That paper relates average power to duty cycle and
bounds the on-time by timing constraints. We take both bounds from our own latch. The evaluation must be
long enough for the output to follow a 0.5 LSB input, and the reset must be long enough that the
previous decision leaves no memory. The paper's 180 nm figures were not used.

Set-up
------

Every figure in this note comes from the C-only extraction of commit 580416e. The study has not been
rerun since sign-off moved to R and C extraction, which slows the extracted latch (CLK to RDY at 2 LSB
went from 654 ps to 1837 ps at tt, ``doc/comparator.rst``), so the timing bounds below are optimistic
for the present layout. The study has not been rerun yet.

We chose a 4 ns period. It is the period of the offset bench, and nine decisions at 4 ns take 36 ns of
the 500 ns conversion time, which leaves the rest for bridge settling. The hysteresis bench behind the
comparator_memory row runs at 10 ns with CLK high for 8 ns, so it does not repeat any point of this
sweep.

The study runs on the extracted comparator from the hysteresis bench at tt (1.8 V, 27 C), ss (1.62 V,
120 C, high passives) and ff (1.98 V, -20 C, low passives), with the corner's model lines from the
signoff run deck. OUTP, OUTN and RDY carry 5 fF each, as in the signoff benches.

* We first find the comparator's threshold at each corner, as described below.
* The duty cycle is swept from 5% to 95% in steps of 2.5%, with CLK high for that fraction of the period
  between its VDD/2 points and 50 ps edges.
* The input alternates between the threshold plus 0.5 LSB and the threshold minus 0.5 LSB from cycle to
  cycle, stepping in the middle of the reset phase, so every decision reverses. Each point runs 14
  cycles with a 10 ps step and seed 1.
* The first decision is dropped because the SR latch leaves the metastable DC point there. Energy is
  integrated over the 12 whole cycles after it, six of each input sign.
* A point passes when every one of its 13 counted decisions falls on the side of the threshold where
  its input lies, RDY is high when CLK falls, and the reset residue is within its limit.

Threshold
---------

The extracted comparator flips below zero input at every corner, by more than 0.5 LSB. Inputs of
+0.5 LSB and -0.5 LSB about zero would then give wrong decisions at every duty cycle that are only the
offset, so we centre the input on the comparator's own threshold.

The threshold run holds CLK high for 50% of 4 ns and steps the differential input once per cycle, in
the middle of the reset phase, from -3 mV to +3 mV in 150 steps of 0.04 mV and back down. The run has
no noise. The input holds still through each evaluation, so it is the one the latch decided on. The decisions after the first give a counted flip point on the way up and
another on the way down (``counted_flip`` in ``asaprim.measure``). The threshold is their mean, so that
any memory of the previous decision drops out of it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - threshold (mV)
     - -0.86
     - -0.76
     - -1.10
   * - flip on the way up (mV)
     - -0.86
     - -0.74
     - -1.10
   * - flip on the way down (mV)
     - -0.86
     - -0.78
     - -1.10
   * - up less down (LSB)
     - 0.00
     - 0.03
     - 0.00
   * - 0.5 LSB (mV)
     - 0.82
     - 0.74
     - 0.90

The two flips agree to within one step, 0.02 LSB to 0.03 LSB, so at 50% of 4 ns the staircase resolves
no memory.

The comparator_memory row read 0.11 LSB at tt, 0.12 LSB at ss and 0.04 LSB at ff on the same
extraction while its bench paired each decision with the ramp input at CLK falling, 8 ns after CLK
rises. The ramp moves 0.08 mV in that time, up on the rising half and down on the falling half, which
added about 0.1 LSB. ``asaprim.measure.decisions`` now reads the input where CLK rises, and the row
reads 0.008 LSB at tt, 0.009 LSB at ss and 0.047 LSB at ff (``signoff sim signoff/tsense.toml
hysteresis --corner tt``, and ss and ff, after that change).

Reset residue
~~~~~~~~~~~~~

We judge the memory of the previous decision from what the reset leaves behind, not from decisions at a
smaller input. At the end of each reset, where CLK rises through 10% of VDD, we take the larger of
abs(AP - AN) and abs(DP - DN).

A difference left on either pair enters the next evaluation like an input equal to that difference
divided by the integration gain of the input pair, because the latch nfets see AP - DP and AN - DN as
their gate drive. The gain is measured at each corner as the slope of DN - DP against the input at the
moment the DP/DN common mode has fallen 0.45 V, fitted over both sides of the threshold so that the
offset drops out. It is 3.9 at tt, 4.1 at ss and 3.2 at ff. A residue that shifts the threshold towards
the previous decision shows twice over in a ramp up and down, so we allow half the comparator_memory row,
0.125 LSB input-referred. That is a residue of 0.80 mV at tt, 0.75 mV at ss and 0.72 mV at ff.

The equalizers do not make this check redundant. They make it the only one that bounds the long end.

* Up to 55% the residue is 0.15 mV to 0.21 mV, 0.025 LSB to 0.036 LSB. At tt and 50% it is a
  DP - DN difference of -0.13 mV after a high decision and -0.18 mV after a low one. Both have the same
  sign, so this is a small offset and not memory.
* Above 60% the residue grows quickly. At tt and 80%, DP - DN is 7.5 mV to 8.7 mV and points against
  the previous decision, because the AP-DP and AN-DN equalizers refill the D node on the side whose A
  node stayed high first. AP - AN is 1.7 mV to 1.9 mV and points with the previous decision.
* For an input that reverses at every cycle the larger DP - DN residue helps. The alternating decisions
  therefore stay right up to 90% at tt, 87.5% at ss and 92.5% at ff, long after the residue has reached
  several LSB.
* In a one-off run at tt with the input holding each sign for two cycles, every decision is right up to
  80%. From 82.5% on, half of them are wrong, because the outputs reverse at every cycle whatever the
  input.

The decisions at +-0.5 LSB about the threshold therefore cannot bound the memory at the long end, and
the residue limit sets that end at every corner. Taking the larger of the two pairs without their signs is
conservative now that they partly cancel, and we keep it.

The reset time uses the same criterion. It runs from CLK falling through VDD/2 until both differences
stay within the limit.

As a cross-check, the residue at 50% bounds the memory at 0.06 LSB at tt, 0.05 LSB at ss and 0.07 LSB at
ff, twice the input-referred residue. The staircase sees none to within its 0.02 LSB to 0.03 LSB step,
which fits a residue at 50% that is mostly offset.

Timing limits
-------------

The decision and reset times come from a separate run at 50% of an 8 ns period, so that neither phase
is cut short, with the same input about the threshold. The decision time is CLK rising to RDY rising, at
VDD/2, the worse of the two input signs. The output time is CLK rising to OUTP crossing VDD/2. The
predicted window runs from the output time to the period less the reset time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - decision time, CLK to RDY (ps)
     - 714
     - 1206
     - 440
   * - output time, CLK to OUTP rising (ps)
     - 1104
     - 1753
     - 736
   * - output time, CLK to OUTP falling (ps)
     - 888
     - 1471
     - 570
   * - reset time (ps)
     - 1020
     - 1340
     - 830
   * - window predicted from the output and reset times (%)
     - 27.6 to 74.5
     - 43.8 to 66.5
     - 18.4 to 79.2
   * - window from RDY instead of OUTP (%)
     - 17.9 to 74.5
     - 30.1 to 66.5
     - 11.0 to 79.2
   * - shortest valid duty cycle of the sweep (%)
     - 30.0
     - 45.0
     - 20.0
   * - longest valid duty cycle of the sweep (%)
     - 72.5
     - 62.5
     - 77.5
   * - power from VDD at 50% (uW)
     - 201.3
     - 170.6
     - 245.0
   * - energy from VDD per decision at 50% (fJ)
     - 805
     - 682
     - 980
   * - clock driver energy per decision at 50% (fJ)
     - 107
     - 86
     - 132

With the input centred on the threshold, both signs see the same overdrive, and their decision times
differ by 7 ps at most. The sweep and the prediction from the output and reset times agree to within one
2.5% step at every corner. At ss the sweep fails at 65% with a residue of 0.14 LSB, one step short of
the predicted 66.5%.

The prediction from RDY is far too short. OUTP rises 390 ps after RDY at tt, 547 ps at ss and 296 ps at
ff, because the rising output of the NOR latch waits for the other output to fall and then charges
through two series pfets. Between the RDY and OUTP limits the sweep fails with the latch decided and RDY
high, while OUTP still holds the previous decision.

The window common to the three corners is that of ss, 45% to 62.5%. A 50% duty cycle leaves 200 ps to
the short limit and 500 ps to the long limit at ss, and 52.5% to 55% would sit in the middle of it.

Sweep
-----

Energy is from VDD per decision. A failing point shows its wrong decisions out of 13, its undecided ones
(RDY low at CLK falling), and its residue in LSB where above 0.125. All points from 5% to 10% fail at
every corner with undecided decisions. All points from 82.5% to 95% fail on the residue, at 0.9 LSB to
124 LSB, and wrong decisions appear only from 90% on.

.. list-table::
   :header-rows: 1

   * - Duty (%)
     - tt (fJ)
     - tt result
     - ss (fJ)
     - ss result
     - ff (fJ)
     - ff result
   * - 12.5
     - 455
     - undecided 13, wrong 7
     - 245
     - undecided 13, wrong 7
     - 941
     - wrong 13
   * - 15.0
     - 510
     - undecided 13, wrong 7
     - 288
     - undecided 13, wrong 7
     - 977
     - wrong 6
   * - 17.5
     - 610
     - undecided 13, wrong 7
     - 330
     - undecided 13, wrong 7
     - 982
     - wrong 6
   * - 20.0
     - 768
     - wrong 13
     - 364
     - undecided 13, wrong 7
     - 982
     - pass
   * - 22.5
     - 798
     - wrong 6
     - 392
     - undecided 13, wrong 7
     - 982
     - pass
   * - 27.5
     - 807
     - wrong 6
     - 457
     - undecided 13, wrong 7
     - 981
     - pass
   * - 30.0
     - 807
     - pass
     - 515
     - undecided 13, wrong 7
     - 981
     - pass
   * - 32.5
     - 807
     - pass
     - 640
     - wrong 13
     - 981
     - pass
   * - 35.0
     - 806
     - pass
     - 657
     - wrong 13
     - 981
     - pass
   * - 37.5
     - 806
     - pass
     - 673
     - wrong 6
     - 981
     - pass
   * - 42.5
     - 806
     - pass
     - 681
     - wrong 6
     - 980
     - pass
   * - 45.0
     - 806
     - pass
     - 682
     - pass
     - 980
     - pass
   * - 50.0
     - 805
     - pass
     - 682
     - pass
     - 980
     - pass
   * - 62.5
     - 804
     - pass
     - 680
     - pass
     - 979
     - pass
   * - 65.0
     - 803
     - pass
     - 679
     - residue 0.14
     - 979
     - pass
   * - 67.5
     - 803
     - pass
     - 678
     - residue 0.25
     - 978
     - pass
   * - 70.0
     - 802
     - pass
     - 675
     - residue 0.47
     - 978
     - pass
   * - 72.5
     - 802
     - pass
     - 671
     - residue 0.90
     - 978
     - pass
   * - 75.0
     - 800
     - residue 0.24
     - 665
     - residue 1.76
     - 977
     - pass
   * - 77.5
     - 796
     - residue 0.56
     - 655
     - residue 3.42
     - 976
     - pass
   * - 80.0
     - 790
     - residue 1.35
     - 642
     - residue 6.58
     - 973
     - residue 0.31

The rows at 25%, 40%, 47.5%, 52.5%, 55%, 57.5% and 60% are left out of the table. They repeat their
neighbours at every corner and are in the CSV files.

.. figure:: figures/duty_cycle.png

   Energy per decision and input-referred reset residue against duty cycle. Filled points pass, and the
   dotted lines bound the window predicted from the output and reset times. Made by the commands below,
   at 580416e with uncommitted changes.

Power against duty cycle
------------------------

The paper's Section IV-A writes the duty cycle as average over peak power, so that power falls in
proportion to the on-time. Our latch does not behave that way. A StrongARM draws no static current once
it has decided, and its energy goes into charging the nodes that switched. Across the valid window the
energy per decision changes by less than 1% at every corner (805 fJ at tt and 50%), and at a fixed
period so does the power. Below the window the energy falls because the latch does not finish deciding,
and above it the energy falls because the reset is cut short and the latch nodes do not return fully to
VDD. Neither is a saving we can use. The duty cycle therefore sets correctness and memory, not power, and
power is set by the number of decisions per second.

Over the corners the energy per decision divided by VDD squared is 248 fF at tt, 260 fF at ss and
250 fF at ff.

Hand check of the energy
~~~~~~~~~~~~~~~~~~~~~~~~

We compared the energy per decision at tt and 50% once with the charge drawn from VDD by the nodes that
switch in a reversed decision, times VDD. Wiring capacitance is summed from the capacitors of the
extracted netlist, with each coupling capacitor counted as if to ground. Device capacitance is taken from
the extracted drain and source areas and perimeters, dummy fingers included, and the gate areas, with
round values of 8.3 fF/um^2 for the gate oxide, 0.3 fF/um of overlap per side, and 0.83 fF/um^2 and
0.086 fF/um for the junctions. The swings of the tail and of SP and SN are read from a 50% run at tt.
The equalizers switch no node of their own, and the charge they pass from AP or AN to DP or DN is charge
that VDD would otherwise supply.

.. list-table::
   :header-rows: 1

   * - Node charged from VDD once per decision
     - C (fF)
     - Swing (V)
     - Energy (fJ)
   * - DP and DN
     - 93.0
     - 1.8
     - 301
   * - AP or AN
     - 60.2
     - 1.8
     - 195
   * - tail, to its reset level
     - 51.5
     - 0.33
     - 31
   * - BP or BN
     - 21.1
     - 1.8
     - 68
   * - OUTP or OUTN, with 5 fF load
     - 29.8
     - 1.8
     - 96
   * - RDY, with 5 fF load
     - 21.1
     - 1.8
     - 68
   * - SP or SN
     - 2.3
     - 0.9
     - 4
   * - total
     -
     -
     - 763

The simulation gives 805 fJ, 1.05 times the estimate. The rest is crowbar current in the inverters, the
ready NAND and the NOR latch while AP or AN recovers, and the slow flip of the NOR latch. The clock load
is 40.7 fF by the same count, or 132 fJ at 1.8 V, against 107 fJ measured for the driver.

Nine decisions at tt take 7.2 pJ from VDD and 0.96 pJ for the clock, a little over a quarter of the
30 pJ energy row for a whole conversion.

What was run
------------

We ran the following, all on the extracted comparator of 580416e.

* The hysteresis bench at tt, ss and ff, for the netlists and the comparator_memory figures quoted above.
* The study at tt, ss and ff, each with its threshold staircase, one 8 ns timing run and the 4 ns sweep
  of 37 points.
* The plot from the three study folders, and the tests of ``tests/test_duty_cycle.py`` (47 passed).
* Three one-off checks that are not part of the study script. They are the input holding each sign for
  two cycles at tt (72.5%, 75%, 80%, 82.5%, 85% and 90%), the hysteresis bench waveforms read again
  with the input taken at CLK rising, and one 50% run at tt that saves the tail, SP and SN for the hand
  check.

The following were not run.

* The sf and fs corners, device mismatch samples and transient noise.
* Other clock periods.
* A decision test at +-0.25 LSB, which the residue check replaces.
* The SAR logic and the DAC as loads and sources. The inputs are ideal sources, so kickback onto the DAC
  is not seen, and the outputs carry 5 fF each.
* ``signoff run``.

Commands
--------

All figures and the plot were made at commit 580416e with uncommitted changes, from ``/work/main``. The
netlists and run folders are under ``/tmp/duty3``. The study runs at most two ngspice processes at a
time, one thread each, with seed 1.

.. code-block:: sh

   git -C /work/main rev-parse --short HEAD          # 580416e
   signoff sim signoff/tsense.toml hysteresis --corner tt,ss,ff -j 2
   # per corner, copied from build/signoff/tsense.sim.hysteresis/spec/hysteresis/<corner>/ to
   # /tmp/duty3/netlists/<corner>/: cells.spice, and the .param and .include lines of run.sp above
   # ".option seed" as header.spice
   .venv/bin/python -m tsense.duty_cycle --corner tt --netlist /tmp/duty3/netlists/tt/cells.spice \
       --header /tmp/duty3/netlists/tt/header.spice --out /tmp/duty3/runs/tt   # then ss, then ff
   .venv/bin/python benches/duty_cycle_plot.py /tmp/duty3/runs
   .venv/bin/python -m pytest -q tests/test_duty_cycle.py

Each study run prints ``threshold_mv`` before its sweep and writes ``duty_cycle_<corner>.csv`` and
``duty_cycle_<corner>_timing.csv`` in its output folder. The plot needs matplotlib, which is in the
``plot`` extra (``pip install -e '.[plot]'``).
