Comparator duty cycle
=====================

The StrongARM comparator evaluates while CLK is high and resets AP, AN, DP and DN to VDD while CLK is
low. During the reset, pfet equalizers gated by CLK also join AP to AN, AP to DP and AN to DN, so the
four latch nodes are tied together. AP and AN drive the NOR output latch through the inverters BP and
BN. At a fixed clock period the duty cycle, the fraction of the period with CLK high, shares the period
between the two phases.

We follow the method of *A Systematic Approach to Determining the Duty Cycle for Regenerative Comparator
Used in WSN*, Sections IV-A to IV-C. That paper relates average power to duty cycle and bounds the
on-time by timing constraints. We take both bounds from our own latch. The evaluation must be long
enough for the output to follow a 0.5 LSB input, and the reset must be long enough that the previous
decision leaves no memory. The paper's 180 nm figures were not used.

At 4 ns the comparator has a valid duty cycle at tt (50% to 67.5%) and at ff (35% to 72.5%), but none at
ss. There the latch needs 2875 ps to raise RDY and 1500 ps to reset, 4375 ps in all, so the 4 ns period
cannot work with the present layout.

Set-up
------

We chose a 4 ns period, so that nine decisions take 36 ns of the 500 ns conversion time and leave the
rest for bridge settling. The hysteresis bench behind the comparator_memory row runs at 10 ns with CLK
high for 8 ns, so it does not repeat any point of this sweep.

The study runs on the comparator extracted with R and C (``parasitics = "rc"``) from the hysteresis
bench at tt (1.8 V, 27 C), ss (1.62 V, 120 C, high passives) and ff (1.98 V, -20 C, low passives), with
the corner's model lines from the signoff run deck. OUTP, OUTN and RDY carry 5 fF each, as in the
signoff benches. With R extracted each latch node is a chain of pieces, and the study probes the piece
that keeps the net's name (``xdut.ap``, ``xdut.an``, ``xdut.dp`` and ``xdut.dn``).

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

The extracted comparator flips well below zero input at every corner, so we centre the input on the
comparator's own threshold. Inputs of +0.5 LSB and -0.5 LSB about zero would give wrong decisions at
every duty cycle that are only the offset.

The threshold runs hold CLK high for 50% of 4 ns and step the differential input once per cycle, in the
middle of the reset phase, up a staircase and back down. A coarse staircase covers -32 mV to +32 mV
in 1 mV steps. A fine one then covers 6 mV about the coarse result in 150 steps of 0.04 mV. The runs have
no noise. The input holds still through each evaluation, so it is the one the latch decided on. The
decisions after the first give a counted flip point on the way up and another on the way down
(``counted_flip`` in ``asaprim.measure``). The threshold is the mean of the two flips of the fine
staircase, so that any memory of the previous decision drops out of it.

A single staircase of +-3 mV about zero, as in the C-only study, cannot find these thresholds. The
hysteresis bench puts the middle of its two flips at -11.009 mV at tt, -6.475 mV at ss and -18.652 mV at
ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - threshold (mV)
     - -11.04
     - -6.48
     - -18.76
   * - flip on the way up (mV)
     - -10.98
     - -6.34
     - -18.68
   * - flip on the way down (mV)
     - -11.10
     - -6.62
     - -18.84
   * - up less down (LSB)
     - 0.073
     - 0.190
     - 0.089
   * - 0.5 LSB (mV)
     - 0.82
     - 0.74
     - 0.90

The thresholds agree with the middle of the hysteresis bench's flips to within 0.03 mV at tt and ss and
0.11 mV at ff. The up-less-down figures are not a clean measure of memory. At ss the rising output takes
2108 ps at 0.5 LSB, longer than the 2 ns evaluation of the staircase, so outputs that have not yet
reversed when CLK falls widen the two flips apart. Near the threshold the input is a few hundredths of
an LSB and the latch is slower still, so the same may add to the tt and ff figures. We did not separate
the two. All three lie under the 0.25 LSB comparator_memory limit, and the row itself reads 0.055 LSB at
tt, ss and ff on this extraction with 8 ns to decide.

The hysteresis bench reads its input where CLK rises (``asaprim.measure.decisions``). Read where CLK
falls, 8 ns later, its ramp of 0.05 LSB per decision would have moved 0.04 LSB, up on the rising half
and down on the falling half, which would add 0.08 LSB to the up-less-down difference.

Reset residue
~~~~~~~~~~~~~

We judge the memory of the previous decision from what the reset leaves behind, not from decisions at a
smaller input. At the end of each reset we take the larger of abs(AP - AN) and abs(DP - DN).

The residue is read at the last time point before CLK rises past 1% of VDD, not on the clock edge. With
R extracted the rising edge drives feedthrough current through the wiring resistance, and the probed
pieces of DP and DN differ by more than a millivolt until the edge is over, after either decision alike.
At a75aa6d the residue was read where CLK rises through 10% of VDD, and the timing run at tt stopped on
that. DP - DN read -1.55 mV there at the first CLK rise, before any decision, and 0.00 mV one time point
before the edge.

A difference left on either pair enters the next evaluation like an input equal to that difference
divided by the integration gain of the input pair, because the latch nfets see AP - DP and AN - DN as
their gate drive. The gain is measured at each corner as the slope of DN - DP against the input at the
moment the DP/DN common mode has fallen 0.45 V, fitted over both sides of the threshold so that the
offset drops out. It is 3.7 at tt, 3.9 at ss and 3.3 at ff. A residue that shifts the threshold towards
the previous decision shows twice over in a ramp up and down, so we allow half the comparator_memory
row, 0.125 LSB input-referred. That is a residue of 0.76 mV at tt, 0.71 mV at ss and 0.75 mV at ff.

The equalizers do not make this check redundant. They make it the only one that bounds the long end.

* Up to 57.5% the residue is 0.06 mV to 0.19 mV at every corner, 0.011 LSB to 0.033 LSB.
* From 60% at tt and ss, and from 65% at ff, the residue grows quickly. It passes the limit at 70% at
  tt, 65% at ss and 75% at ff.
* At the long end the alternating decisions stay right up to 90% at tt, 87.5% at ss and 92.5% at ff,
  long after the residue has reached several LSB.

The decisions at +-0.5 LSB about the threshold therefore cannot bound the memory at the long end, and
the residue limit sets that end at tt and ff.

The reset time uses the same criterion. It runs from CLK falling through VDD/2 until both differences
stay within the limit.

As a cross-check, the residue at 50% bounds the memory at 0.045 LSB at tt, 0.064 LSB at ss and 0.032 LSB
at ff, twice the input-referred residue. The staircase shows more than that at tt and ff. Either the
probed pieces of AP, AN, DP and DN do not carry all of the memory on this extraction, or the staircase
figures hold unfinished outputs, as above. Neither the other pieces of those nets nor the tail were
probed.

Timing limits
-------------

The decision and reset times come from a separate run at 50% of an 8 ns period, so that neither phase is
cut short, with the same input about the threshold. The decision time is CLK rising to RDY rising, at
VDD/2, the worse of the two input signs. The output time is CLK rising to OUTP crossing VDD/2. A point
passes only with RDY high and OUTP right, so the predicted window runs from the later of the two times
to the period less the reset time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - decision time, CLK to RDY (ps)
     - 1953
     - 2875
     - 1396
   * - output time, CLK to OUTP rising (ps)
     - 1420
     - 2108
     - 1003
   * - output time, CLK to OUTP falling (ps)
     - 1144
     - 1757
     - 786
   * - reset time (ps)
     - 1180
     - 1500
     - 990
   * - window predicted from RDY and the reset time (%)
     - 48.8 to 70.5
     - none (71.9 to 62.5)
     - 34.9 to 75.2
   * - window from OUTP instead of RDY (%)
     - 35.5 to 70.5
     - 52.7 to 62.5
     - 25.1 to 75.2
   * - shortest valid duty cycle of the sweep (%)
     - 50.0
     - none
     - 35.0
   * - longest valid duty cycle of the sweep (%)
     - 67.5
     - none
     - 72.5
   * - power from VDD at 50% (uW)
     - 237.4
     - 163.1
     - 292.4
   * - energy from VDD per decision at 50% (fJ)
     - 950
     - 652
     - 1169
   * - clock driver energy per decision at 50% (fJ)
     - 114
     - 91
     - 140

With the input centred on the threshold, both signs see the same overdrive, and their decision times
differ by 35 ps at most. RDY now rises 533 ps after OUTP at tt, 767 ps at ss and 393 ps at ff. Between
the OUTP and RDY limits the sweep fails with every decision right and RDY still low when CLK falls. With
C alone the decision time at tt was 714 ps and RDY rose before OUTP, so this order is new with R
extracted.

At tt and ff the sweep starts at the first point past the predicted short limit and ends one point short
of the predicted long one. The residue at 70% at tt and at 75% at ff is 0.130 LSB and 0.148 LSB, just
past the limit.

At ss the predicted window is empty. The sweep has the residue within its limit up to 62.5%, and RDY
high at CLK falling from 70% on, at least 75 ps sooner than the 8 ns run predicts, but no point has
both. The 50% point at ss fails with RDY low and the output wrong in 6 of 13 decisions, so its power and
energy above belong to decisions that did not finish. The timing run asks for a period of at least
4375 ps at ss before any margin. No other period was swept.

Sweep
-----

Energy is from VDD per decision. A failing point shows its undecided decisions (RDY low at CLK falling),
its wrong ones out of 13, and its residue in LSB where above 0.125. All points from 5% to 15% fail at
every corner with 13 undecided and 7 wrong. All points from 82.5% to 95% fail on the residue, at 1.2 LSB
to 149 LSB, and wrong decisions appear only from 90% on.

.. list-table::
   :header-rows: 1

   * - Duty (%)
     - tt (fJ)
     - tt result
     - ss (fJ)
     - ss result
     - ff (fJ)
     - ff result
   * - 17.5
     - 425
     - undecided 13, wrong 7
     - 263
     - undecided 13, wrong 7
     - 883
     - undecided 13, wrong 13
   * - 20.0
     - 476
     - undecided 13, wrong 7
     - 292
     - undecided 13, wrong 7
     - 915
     - undecided 13, wrong 6
   * - 25.0
     - 716
     - undecided 13, wrong 13
     - 335
     - undecided 13, wrong 7
     - 1073
     - undecided 13, wrong 6
   * - 27.5
     - 727
     - undecided 13, wrong 13
     - 355
     - undecided 13, wrong 7
     - 1132
     - undecided 13
   * - 30.0
     - 749
     - undecided 13, wrong 6
     - 379
     - undecided 13, wrong 7
     - 1150
     - undecided 13
   * - 35.0
     - 830
     - undecided 13, wrong 6
     - 467
     - undecided 13, wrong 7
     - 1162
     - pass
   * - 37.5
     - 892
     - undecided 13
     - 546
     - undecided 13, wrong 7
     - 1166
     - pass
   * - 40.0
     - 925
     - undecided 13
     - 601
     - undecided 13, wrong 13
     - 1168
     - pass
   * - 45.0
     - 943
     - undecided 13
     - 621
     - undecided 13, wrong 6
     - 1169
     - pass
   * - 47.5
     - 947
     - undecided 13
     - 635
     - undecided 13, wrong 6
     - 1169
     - pass
   * - 50.0
     - 950
     - pass
     - 652
     - undecided 13, wrong 6
     - 1169
     - pass
   * - 55.0
     - 953
     - pass
     - 714
     - undecided 13
     - 1169
     - pass
   * - 60.0
     - 954
     - pass
     - 768
     - undecided 13
     - 1169
     - pass
   * - 62.5
     - 954
     - pass
     - 776
     - undecided 13
     - 1169
     - pass
   * - 65.0
     - 953
     - pass
     - 777
     - undecided 13, residue 0.18
     - 1169
     - pass
   * - 67.5
     - 952
     - pass
     - 775
     - undecided 13, residue 0.25
     - 1169
     - pass
   * - 70.0
     - 949
     - residue 0.13
     - 771
     - residue 0.28
     - 1168
     - pass
   * - 72.5
     - 944
     - residue 0.23
     - 766
     - residue 0.65
     - 1166
     - pass
   * - 75.0
     - 937
     - residue 0.33
     - 758
     - residue 1.38
     - 1161
     - residue 0.15
   * - 80.0
     - 916
     - residue 1.46
     - 741
     - residue 5.55
     - 1139
     - residue 0.46

The rows at 22.5%, 32.5%, 42.5%, 52.5%, 57.5% and 77.5% are left out of the table. They fail or pass as
their neighbours do at every corner, and the study prints every row.

.. figure:: figures/duty_cycle.png

   Energy per decision and input-referred reset residue against duty cycle. Filled points pass, and the
   dotted lines bound the window predicted from the later of RDY and OUTP and from the reset time. Made
   by the commands below at ada1d76.

Power against duty cycle
------------------------

The paper's Section IV-A writes the duty cycle as average over peak power, so that power falls in
proportion to the on-time. Our latch does not behave that way. A StrongARM draws no static current once
it has decided, and its energy goes into charging the nodes that switched. Across the valid window the
energy per decision changes by less than 1% at tt and ff (950 fJ at tt and 50%), and at a fixed period
so does the power. Below the window the energy falls because the latch does not finish deciding, and
above it the energy falls because the reset is cut short and the latch nodes do not return fully to VDD.
Neither is a saving we can use. The duty cycle therefore sets correctness and memory, not power, and
power is set by the number of decisions per second.

The energy per decision divided by VDD squared is 293 fF at tt and 298 fF at ff, at 50%. At ss it
reaches 296 fF at 65%, the highest point of its sweep.

Nine decisions at tt take 8.5 pJ from VDD and 1.0 pJ for the clock, about a third of the 30 pJ energy
row for a whole conversion.

What was run
------------

We ran the following, all on the comparator extracted with R and C.

* The hysteresis bench at tt, ss and ff, at a75aa6d, for the netlists, the model lines and the
  comparator_memory and flip figures quoted above.
* One timing run at tt at a75aa6d with the input about -11.0 mV, which stopped on the residue read on
  the clock edge, and a read of its waveform at and just before each CLK rise.
* The study at tt, ss and ff at ada1d76, each with its two threshold staircases, one 8 ns timing run and
  the 4 ns sweep of 37 points. The ss run ends with exit status 1 because no duty cycle is valid, after
  writing its tables.
* The plot from the three study folders, and the tests of ``tests/test_duty_cycle.py`` (56 passed).

The following were not run.

* The sf and fs corners, device mismatch samples and transient noise.
* Other clock periods, including one that fits ss.
* A decision test at +-0.25 LSB, which the residue check replaces.
* Probes on the other pieces of the latch nets and on the tail.
* The hand check of the energy against the extracted capacitance, done once on the C-only extraction,
  and the run with the input holding each sign for two cycles.
* The SAR logic and the DAC as loads and sources. The inputs are ideal sources, so kickback onto the DAC
  is not seen, and the outputs carry 5 fF each.
* ``signoff run``.

Commands
--------

The build and the hysteresis runs were made at a75aa6d, and the study, the plot and the tests at
ada1d76. ada1d76 changes only the study script, its tests and the plot, so the extraction is that of
both. Each command runs from the repository root. The study runs at most two ngspice processes at a
time, one thread each, with seed 1.

.. code-block:: sh

   make
   signoff sim signoff/tsense.toml hysteresis --corner tt --samples 0 --out build/signoff/duty_tt -j 1
   mkdir -p build/duty/netlists/tt
   cp build/signoff/duty_tt/spec/hysteresis/tt/cells.spice build/duty/netlists/tt/
   awk '/^\.option seed/{exit} NR>1 && /^\.(param|include)/' \
       build/signoff/duty_tt/spec/hysteresis/tt/run.sp > build/duty/netlists/tt/header.spice
   # the same for ss and ff

   # timing run at a75aa6d
   .venv/bin/python -c "from pathlib import Path; from tsense import duty_cycle as d; \
       n = 'build/duty/netlists/tt/'; d.timing(Path('build/duty/probe/timing'), 'tt', 1.8, 27, \
       Path(n + 'header.spice').read_text(), n + 'cells.spice', -11.0e-3)"

   # study at ada1d76
   .venv/bin/python -m tsense.duty_cycle --corner tt --netlist build/duty/netlists/tt/cells.spice \
       --header build/duty/netlists/tt/header.spice --out build/duty/runs/tt   # then ss, then ff
   .venv/bin/python benches/duty_cycle_plot.py build/duty/runs
   .venv/bin/python -m pytest -q tests/test_duty_cycle.py

Each study run prints ``threshold_mv`` before its sweep and writes ``duty_cycle_<corner>.csv`` and
``duty_cycle_<corner>_timing.csv`` in its output folder, with ``none`` for a window that the sweep does
not have. The plot needs matplotlib, which is in the ``plot`` extra (``pip install -e '.[plot]'``).
