SAR logic and sampling switches
===============================

The ``sar`` cell holds the asynchronous successive-approximation logic of the sensor's ADC, the drivers of
the 32 DAC bottom-plate halves, the comparator clock loop, the on-chip reset pulse, the drivers of the
sampling and top-plate short gates, and the DONE gate. Nine identical bit slices and the loop run on
VDDG, the gated supply. The reset pulse, the gate drivers and the DONE gate run on VDD, so they keep
driving their outputs in sleep and while VDDG comes up.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - Port
     - Direction
     - Domain
     - Function
   * - CLK
     - in
     - VDD
     - low: reset, then sampling; rising edge: convert
   * - ISO
     - in
     - VDD
     - high holds DONE low (isolation from the power-gating sequencer), and must stay high after CLK
       falls until CLKB has risen
   * - RDY, OUTP, OUTN
     - in
     - VDDG
     - the comparator's completion signal and its held decision
   * - CMPCLK
     - out
     - VDDG
     - the comparator's clock
   * - SAMPLE, SAMPLEB
     - out
     - VDD
     - sampling gates, on from the end of the reset pulse until CLK rises, with a brief pulse as CLK
       falls
   * - SHORT, SHORTB
     - out
     - VDD
     - top-plate short during the reset pulse; SHORT also resets the slices
   * - DONE
     - out
     - VDD
     - high once the ninth decision is in, while CLKB and ISO are low
   * - D8 to D0
     - out
     - VDDG
     - the code, D8 being the first decision
   * - P7H to N0L
     - out
     - VDDG
     - the DAC halves, in the DAC's port order
   * - VDD, VDDG, VSS
     - supply
     -
     -

Operation
---------

CLK falling starts the reset pulse. An inverter with a long nfet (8 um) discharges a node loaded by an
nfet of 1 x 6.8 um, and the pulse lasts until that node crosses the threshold of a NAND with CLK low.
During the pulse SHORT shorts the two top plates and clears every flag and token of the slices, which
presets each DAC half (every H half at VDDG, every L half at VSS). After the pulse SAMPLE closes the
sampling gates until CLK rises.

SAMPLE is a NOR of CLK and SHORT. CLK falling reaches it through that one gate, while SHORT rises three
gates later (CLKB, SHORTB, SHORT), so SAMPLE pulses high as CLK falls and overlaps the start of the
short. For that moment the bridge outputs are joined through both sampling gates and the short. The rest
of the short and the sampling window that follows set the top plates again. The sampling gates and the
short are therefore break-before-make only at the end of the pulse. The benches judge the pulse width
and the codes, not this overlap.

CLK rising, once SAMPLEB has opened the sampling gates, raises CMPCLK. Each slice takes one decision:

* its select G is high while the previous slice's token is set, its own token is clear and RDY is high;
* on G the flag DP takes OUTP and the flag DN takes OUTN, each a set-reset latch with its set gate folded
  into an AOI;
* once RDY has fallen the slice's token T sets, which hands the select to the next slice.

A flag moves one half on each side of the DAC bit that its decision sets. DP pulls the P side's H half
to VSS and raises the N side's L half, DN raises the P side's L half and pulls the N side's H half down,
so the top plates keep their common mode. Decision j sets DAC bit 7 - j and code bit D(8 - j). The
ninth decision sets no DAC bit.

The comparator is reset by CMPCLK falling once the buffered RDYB has fallen, so RDY stays high while the
selected slice sets its flag. OUTP and OUTN reach the slices through two inverters and RDY through
three, so RDYB arrives after the decision it selects. CMPCLK rises again once RDYB has risen at the loop.
Because both edges of CMPCLK wait for RDYB at the loop, RDYB stays low at the
slices for a whole round trip of the loop whatever the comparator's own reset delay. An earlier loop took
the clock's fall from RDY directly and was 10% faster at ss, but with a comparator stand-in whose RDY
falls 0.3 ns after its clock the RDYB pulse was too short to set a flag at all. After the ninth decision the last slice's DEC holds CMPCLK low and raises the raw done.

DONE is a NOR of the inverted raw done (DONERB), CLKB and ISO, on VDD. Once CLKB has risen after CLK
falls, DONE cannot rise until CLK rises again, whatever the VDDG logic does while VDDG comes up (review
S2). CLKB does not rise at once, because its inverter also drives the long-channel pulse inverter. At a
wake-up VDDG is still collapsed, so DONERB is low, and over that delay only ISO holds DONE low. ISO must
therefore stay high after CLK falls until CLKB has risen. This is a condition on the sequencer of the
power gate, which drives ISO and isolates the VDDG domain before the header opens (review A1). CLKB is
not a port, so the sequencer must hold ISO for a delay that outlasts CLKB's rise at every corner. The
code bits go to the memory without a gate of their own, since the memory's write enable held low isolates
them there.

Layout
------

The cell is one row of static CMOS gates (``asaprim/primitives/logic.py``): the VDD part at the left
with high-Vt pfets and its own nwell, then the loop and the nine slices on VDDG. Each gate's nfets and
pfets share their poly. A substrate tap runs under the VSS rail and an nwell tap under each supply rail.
Every net between gates runs on a metal3 line over the row, reached by metal2 drops from the poly
contacts and the output straps, and lines whose spans do not overlap share a height.

We first drew the SAR with the rows of the MOS-stack primitive, where every net of a row has a metal1 bus
across the whole row and a metal2 trunk over the block. Extracted with R and C, a net of that layout
carried about 40 fF, and a decision took 6 to 12 times longer than on the schematic. The gate row
brings a local net to 3 to 15 fF. The lines across all nine slices (RDYB, OUTPX, OUTNX, SHORT) carry 77
to 94 fF and have drivers of two to four fingers.

Each rail has a metal4 strap over it, tied down by via stacks between the drops. Without the straps the
DAC drivers of the slices next to the loop shared the metal1 rails with the loop's line drivers. When
CMPCLK rose, the halves of bit 7 sat about 3 mV off their rails (VDDG and VSS both) for about 1 ns, up to
0.62 LSB of DAC error at a decision at 92e9d6a. The ``sar`` bench at tt then read 36 code errors, all at
single-bit codes, where a decision has 0.5 LSB of residue, and it read 36 again with the loop and flags of
f9c1dc1 but no straps. A copy of that last run with every VDDG and VSS resistor of the extracted SAR set
to 1 mOhm read none, and so did the schematic. With the straps (f9c1dc1) the error at a decision is at
most 0.11 LSB at tt, 0.09 LSB at ss and 0.27 LSB at ff, and the bench reads no errors (see Function
benches). The error at a decision sums, over the bits already decided, each half's departure from its
final level at the stand-in's clock, weighted as in the stand-in DAC, over the thirteen conversions of the
bench's table.

Loop time
---------

The ``sar_loop`` bench converts one input (+100.3 LSB) with the extracted SAR, comparator, DAC and
sampling switches, the bridge outputs being ideal sources. VDDG is fed from VDD through 228 Ohm with
0.5 pF on it, which stands for the header of review R8 (22 um of high-Vt pfet at ss, 1.62 V, -20 C)
until the power gate is drawn. The loop time is CLK rising to DONE rising, and the decision time CLK
rising to the ninth RDY over nine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop (ns)
     - Decision (ns)
     - VDDG spread (mV)
   * - ss, 1.62 V, 120 C
     - 54.8
     - 5.72
     - 5.0
   * - ss, 1.62 V, 0 C
     - 65.4
     - 6.84
     - 5.8
   * - ss, 1.62 V, -20 C (crossing)
     - 67.7
     - 7.09
     - 5.7
   * - ff, 1.62 V, 120 C (crossing)
     - 40.2
     - 4.22
     - 10.7
   * - tt, 1.8 V, 27 C
     - 38.2
     - 3.98
     - 11.1
   * - ff, 1.98 V, -20 C
     - 29.4
     - 3.07
     - 15.0

The figures are from ``signoff sim signoff/tsense.toml sar_loop --samples 0`` with ``--corner ss --at
temp=120``, ``--at temp=0`` and ``--at temp=-20``, ``--corner ff --at temp=120 --at vdd=1.62``,
``--corner tt --at temp=27`` and ``--corner ff --at temp=-20 --at vdd=1.98``, at f9c1dc1. CI runs the
bench at ss only, for its time. At 790b7fe, with the straps' vias from the shared stack, the CI run reads
65.8 ns, 6.87 ns and 6.3 mV at 0 C and 54.8 ns, 5.72 ns and 5.0 mV at 120 C.

The crossings of passives against transistors are not reachable with ``signoff sim``, which refuses
``--at res`` and ``--at cap`` for this deck, since its passives come with the corner. They were run once
on the ss deck of that CI run with the corner's model files swapped, in ngspice outside the repository,
and read with the bench's post script. Slow transistors with low passives at 1.62 V, -20 C give 65.7 ns,
6.86 ns and 5.4 mV, faster than the slow corner's own high passives at that point. Fast transistors with
high passives at 1.62 V, 120 C give 38.8 ns, 4.06 ns and 12.2 mV, which is close to the fast corner.

At ss, 0 C a decision takes 6.8 ns. We read its parts from the bench's table (CMPCLK and RDY at half of
VDDG, over the nine decisions): the comparator's CLK to RDY is 2.4 to 3.9 ns, CMPCLK falls 1.26 to
1.28 ns after RDY, the comparator's RDY falls 1.25 to 1.29 ns after CMPCLK, and CMPCLK rises 1.31 to
1.33 ns after RDY has fallen. From CLK rising to the first CMPCLK takes 1.85 ns. At tt these are 1.3 to
2.0, 0.85, 0.83 to 0.86 and 0.9 ns. The loop misses the plan's 45 ns at every ss point
(``signoff/pending``). From 0 C to 120 C it stays inside the 70 ns that the conversion time leaves after
420 ns of CLK low and 10 ns of wake and sleep entry, with 4.6 ns to spare at 0 C, and at the cold crossing
it is 2.3 ns inside it.

The low phase of CMPCLK, from its fall to its next rise, must last the comparator's reset, 1.18 ns at tt
and 0.99 ns at ff on the duty-cycle study. It is 2.57 to 2.62 ns at ss, 0 C, 1.73 to 1.76 ns at tt and
1.32 to 1.36 ns at ff, 1.98 V, -20 C, the fastest point, in the same runs. The code that the bench
converts moves over the corners (101110110 at ss, 0 C, 110010111 at ff, 1.98 V, -20 C), because the top
plates carry the comparator and the sampling switches, which the attenuation slots do not take up yet
(``plan:cell:tsense``), and because VDDG sits lower when the loop runs faster.

The loop has been through five designs, each measured with this bench:

#. Rows of the MOS-stack primitive: 6 to 12 times slower than the schematic once extracted (see
   Layout).
#. The gate row with CMPCLK's fall taken from RDY directly: 55.5 ns at ss, 120 C, but the RDYB pulse
   failed to set a flag with a stand-in comparator whose RDY falls 0.3 ns after its clock.
#. Both clock edges from RDYB at the loop, with two inverters more before the rise (92e9d6a): 72.7 ns
   at ss, 0 C and a spread of 2.25 mV (rerun at 92e9d6a this session), past the 70 ns.
#. As 3, without the two inverters (2d75bf9): 64.8 ns at ss, 0 C and 55.2 ns at 120 C, but with the
   stand-in comparator at ss the shorter RDYB pulse left flags unset, so five of the six wake-up cases
   missed DONE and the ``sar`` bench read 214 code errors.
#. As 4, with the flags' set path twice as wide and metal4 straps over the rails (f9c1dc1): the table
   above.

VDDG spread is the largest less the smallest VDDG at the comparator clocks that follow a DAC step. The
DAC is referenced to VDDG, so a change of VDDG between two decisions is a code-dependent error, because
the bits already decided weigh VDDG as it is at the decision. The upper edge of code 383 is decided at
the second decision with 128 LSB of DAC and its lower edge at the ninth with 127 LSB, so a difference of
5.8 mV in VDDG between the two changes the code's width by about 128 x 5.8 / 1606 = 0.46 LSB, against the
-0.5 LSB of ``carry_dnl_min``. Review R8 asks for under 3 mV (``plan:miss:vddg_spread``). The spread is
not worst at ss. Through the same stand-in the table gives 11.1 mV at tt and 15.0 mV at ff, 1.98 V,
-20 C, because the loop and the comparator draw their charge from VDDG in less time where they run
faster. In the run at ss, 0 C at 2d75bf9 the deepest dip of VDDG in each decision, about 28 mV under its
level, came as RDYB rose after RDY had fallen, before the clock. VDDG recovered from it with a time
constant of about 0.5 ns (228 Ohm with the stand-in's 0.5 pF and the domain's own capacitance), and the
clock rose about 0.7 ns after the deepest point.

The spread is set by the header as much as by the loop. With the stand-in at 114 Ohm (44 um of the same
high-Vt pfet) and everything else the same, the loop reads 63.2 ns and a spread of 2.32 mV at ss, 0 C,
67.6 ns and 2.24 mV at -20 C, and 53.6 ns and 2.73 mV at 120 C (a copy of f9c1dc1 with ``header_ohm=114``
in ``tsense/sar_loop.py``, run as above). The slower loop of design 3 held 2.25 mV at 0 C with 228 Ohm,
but halving the header saves only about 2 ns of loop time, short of the 2.7 ns that design 3 lacks. So we
keep the faster loop, and the power gate sizes its header from this bench (``plan:cell:powergate``). The
114 Ohm runs are at ss only. The header must hold the spread under 3 mV at every corner, and at tt and
ff, where the spread through 228 Ohm is largest, no header size has been run yet.

Function benches
----------------

Two benches check the logic of the extracted ``sar`` cell with the comparator and the DAC replaced by
ideal models. ``sar`` converts thirteen codes back to back, and ``sar_wakeup`` wakes the converter from
sleep with VDDG down and its latches in set states. Their decks come from ``benches/sar.sp.j2`` and
``benches/sar_wakeup.sp.j2`` with the settings in ``tsense/benches.py``, and share the models in
``benches/sar.j2``. Their post scripts read the wrdata tables through ``tsense/sar_measure.py``.

Stand-ins
~~~~~~~~~

The DAC is a B source that gives the differential at the comparator from the 32 half outputs::

    vin + LSB x sum over k of 2^(k-1) x ((PkH - VDDG) + PkL - (NkH - VDDG) - NkL) / VDDG

with LSB = 0.84 V x VDD / 1.8 V / 512. After the reset it equals vin, and a decision with OUTP high
lowers it by the bit's weight.

The comparator is built from XSPICE models. A d_dff takes the sign of the differential when CMPCLK rises
through half of VDDG and sets OUTP and OUTN 0.6 ns later. RDY rises 1 ns after CMPCLK rises and falls
0.3 ns after it falls, and the outputs swing to VDD. Note that d_dff adds its own rise and fall delays
(1 ns unless set) to the clock delay, so that with the defaults RDY would come before the new decision.
They are set to 1 ps.

The 1 ns RDY delay lies under the comparator's CLK to RDY at every corner (1320 ps at ff with 2 LSB of
input, ``doc/comparator.rst``), with the outputs 0.4 ns ahead of RDY, close to the least output-to-RDY
time measured (379 ps at ff). The loop then runs at the pace of its own gates, where its races lie, and
each run is short. The benches do not cover the loop's timing against a slow or metastable comparator,
which ``sar_loop`` runs with the extracted one.

Conversions
~~~~~~~~~~~

The ``sar`` bench starts from an operating point with CLK high and VDDG at 0 V. With VDDG up and CLK
high the loop through the stand-in has a DC point that the transient cannot leave, so VDDG is switched on
by a 4 ns ramp after the first CLK falling edge, as after a sleep. ISO is held low.

.. list-table:: Schedule of the sar bench
   :header-rows: 1

   * - Item
     - Value
   * - first CLK falling edge
     - 1 ns
   * - CLK low
     - 35 ns
   * - CLK high between conversions
     - 200 ns
   * - CLK high after the last conversion
     - 50 ns
   * - codes, in order
     - 0, 511, 0x155, 0x0AA, 256, 128, 64, 32, 16, 8, 4, 2, 1
   * - input
     - the code's centre, (code - 255.5) LSB, and 128 LSB past the full scale for codes 0 and 511
   * - transient step argument
     - 2 ns

CLK low covers the extracted reset pulse at ss (18.0 to 18.2 ns) with margin, and 50 ns of CLK high covers the
loop on the stand-in at ss. CLK stays high for 200 ns between conversions because the pulse generator's
slow node recharges only while CLK is high (see Reset pulse below). The input changes at each CLK falling
edge.

A conversion runs from one CLK falling edge to the next, and edges are taken at half the supply between
30% and 70% of it. Each of the following counts as one error in ``code_errors``:

* a register bit D8 to D0, read 1 ns after DONE rises, that differs from its decision;
* a decision (OUTP where RDY rises) that differs from the code of the input;
* a half output that differs, where the register is read, from the state that the decisions leave;
* a conversion with other than nine RDY rising edges while CLK is high;
* a conversion without exactly one DONE rising edge after its ninth decision.

RDY while CLK is low is not counted, because the reset holds the slices then and CMPCLK can rise while
VDDG ramps up. The post script prints ``reset_pulse_ns``, the width of SHORT from each CLK falling edge,
once for each conversion, so that every pulse is judged.

Wake-up
~~~~~~~

The ``sar_wakeup`` bench holds review S2: a glitch at wake-up must not store a code or tell the user that
a result is ready. Each case starts asleep with CLK high, ISO high and VDDG at its sleep level, the flags
DP and DN and the tokens T of the nine slices set by ``.ic`` on the exported probes. CLK falls at 2 ns.
The VDDG source stands for the header and ramps linearly from the sleep level to VDD in the 4 ns after
CLK falls, a few time constants of the header into the domain (about 230 Ohm at ss and 1 pF) plus the
turn-on of the power-gating latch. This stays under the shortest extracted reset pulse (7.0 ns at
ff), so the reset covers the whole ramp. ISO falls 1 ns after CLK. This delay is the bench's own
setting and not a margin for the condition on ISO (see Operation), which the bench does not test. CLK
rises 35 ns after it fell, and one conversion of code 0x155 follows on the stand-in.

.. list-table:: Sleep levels and latch states
   :header-rows: 1

   * - Sleep level of VDDG
     - Level of a set latch node
   * - 0 V (collapsed)
     - 0.4 V
   * - 0.6 V
     - 0.6 V
   * - 1.0 V
     - 1.0 V

.. list-table::
   :header-rows: 1

   * - State
     - DP set in slices
     - DN set in slices
     - T set in slices
   * - set
     - 0 to 8
     - 0 to 8
     - 0 to 8
   * - clear
     - none
     - none
     - none
   * - alternating
     - 0, 2, 4, 6, 8
     - 1, 3, 5, 7
     - 0, 2, 4, 6, 8
   * - last
     - 8
     - 8
     - none

At 0 V a set node starts at 0.4 V, because once VDDG is clamped a high node drains through its own pfet
only until that pfet, whose gate is low, turns off. The state "last" raises the raw done of slice 8.
The bench runs six of the twelve pairings to stay inside the CI time: every state but "clear" from a
collapsed VDDG (set, alternating, last), "last" from 0.6 V, and "set" and "last" from 1.0 V, which are the
states that set nodes high. CMPCLK is held low at the operating point, because with VDDG part way and the
slices clear the loop through the stand-in is a ring without a DC solution. In the transient the loop is
free, and it runs in sleep at 0.6 V and 1.0 V as the real one would.

``done_glitches`` counts the cases in which DONE reaches VDD/2 before the ninth RDY edge after CLK rises,
plus the cases in which DONE does not rise after that edge, because a missed DONE would leave VDDG on
through sleep. A case that shows both counts twice.

Note that the reset pulse must outlast the VDDG ramp. The latches settle in a random state while VDDG
rises, and only SHORT, which runs on VDD from CLK falling, clears them. The power gate must therefore
bring VDDG up within the shortest pulse, less the delay of SHORT's own start.

Figures
~~~~~~~

From ``signoff sim signoff/tsense.toml sar --samples 0 --corner C`` and ``sar_wakeup --samples 0`` at
f9c1dc1, on the extracted cell. CLK rising to DONE and the DAC error at a decision are read from the
bench's table (see Layout), and are not judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``code_errors``
     - ``reset_pulse_ns``
     - CLK rising to DONE (ns)
     - DAC error at a decision (LSB)
     - ``done_glitches``
   * - tt
     - 0
     - 10.91 to 11.01
     - 26.3 to 26.5
     - 0.11
     - 0
   * - ss
     - 0
     - 18.02 to 18.18
     - 32.3 to 32.6
     - 0.09
     - 0
   * - ff
     - 0
     - 7.03 to 7.12
     - 22.6 to 22.8
     - 0.27
     - 0
   * - sf
     - 0
     - 10.58 to 10.72
     - 26.4 to 26.6
     - 0.12
     - 0
   * - fs
     - 0
     - 11.30 to 11.38
     - 26.4 to 26.7
     - 0.13
     - 0

The rows ``sar_codes`` (at most 0), ``reset_pulse_ns`` (5 to 20 ns) and ``done_at_wakeup`` (at most 0)
hold at every corner in these runs. Each corner of ``sar`` took about 9 minutes of one core and each
corner of ``sar_wakeup`` about 3 minutes, with eight runs sharing the machine, and in the two-core CI a
corner of ``sar`` took 8.3 minutes. Five corners of both do not fit in CI beside the comparator's benches,
so CI judges ``sar_codes`` and ``reset_pulse_ns`` at ss and ff, the slowest and the fastest logic against
the stand-in's fixed delays and the longest and the shortest pulse, and ``done_at_wakeup`` at ss, ff and
fs, the last paid for by the cut in the comparator's memory and delay benches (``doc/comparator.rst``).
The other corners of the table are runs outside CI, and the pending row ``plan:miss:sar_corners`` keeps
the gap printed. At 790b7fe, after the metal4 straps took their vias from the shared stack, ``signoff sim``
of ``sar`` at tt, sf and fs and of ``sar_wakeup`` at tt and sf repeated the table: 0 code errors, pulses of
10.91 to 11.01, 10.58 to 10.72 and 11.30 to 11.38 ns, and 0 glitches.

One cheaper ``sar`` bench was tried and not kept. The stand-in's XSPICE parts make ngspice lower its
truncation tolerance ``trtol`` from 7 to 1. With ``.option xtrtol`` raised again the ss deck of the CI run
at 42222c3 ran in half the time, but the pulse widths moved: the first two pulses, read from CLK falling
to SHORT falling on the first 300 ns, were 19.813 and 19.802 ns with ``trtol`` 1, 19.832 and 19.837 ns
with ``reltol`` 1e-4 as well, 19.682 and 19.775 ns at 2, 19.752 and 19.737 ns at 3, and the whole run at
7 read ``reset_pulse_ns`` 0.3 to 0.7 ns shorter than the CI run. One-off ngspice runs of that deck outside
the repository. The bench keeps the kit's own tolerance.

Reset pulse
~~~~~~~~~~~

The pulse is shorter after a short CLK high, because the generator's slow node recharges only while CLK
is high. When the pulse was 25.6 ns at ss, the next pulse was 11.1 ns after 50 ns of CLK high and 22.8 ns
after 100 ns, the runs that set the bench's 200 ns; they were not repeated for the present pulse of about
18 ns. The sensor's CLK is high through all of its sleep, far longer, so this bears on the bench only. A
sensor clocked with under 200 ns between conversions would need the pulse generator looked at again.

Sleep
-----

Asleep, CLK and ISO are high and the clamp holds VDDG at VSS. The VDD part then holds SAMPLE and SHORT
low and SAMPLEB and SHORTB at VDD, and DONE low through ISO. The SAR draws 5.97 pA from VDD at tt, 27 C
with gmin at 1e-15 (``signoff sim signoff/tsense.toml sar_leak --corner tt``, at 2537f33 and again at 2d75bf9), against the
own row's 20 pA.

The cell is 5097 um2 (335.7 um by 15.2 um), from ``signoff run signoff/tsense.toml --only drc,lvs,pex`` at
2d75bf9, where it is clean in DRC, LVS and extraction.

Energy
------

From CLK rising to DONE the bench draws 17.7 pJ from VDD at tt with the sampler (``signoff sim
signoff/tsense.toml sar_loop --corner tt --at temp=27``, printed as ``energy_pj``, at 2d75bf9), 18.2 pJ
at 15edd64 and 18.5 pJ with ideal switches at 2537f33, the header stand-in's loss included. We split the run at 2537f33 once by a copy of its deck with a 0 V source in the comparator's supply:
the comparator draws 7.47 pJ and the SAR with the DAC switching 11.05 pJ, of which the comparator's
clock is about 1 pJ (114 fJ a decision on the duty-cycle study). The DAC halves take about 0.5 pJ by hand
(each decision charges one half from VSS to VDDG, 42 fF for bit 7 and half that for each bit below, with
their bottom-plate wiring), so the logic and its lines take nearly all the rest. The plan gave the
comparator 5 pJ and the DAC, the logic and the drivers 3 pJ, so with the bridge's 15.6 pJ the conversion
is past the 30 pJ energy row (``signoff/pending``). RDYB, 91 fF across all nine slices, falls and rises at every decision,
and OUTPX and OUTNX, 77 fF each, at every change of decision. With the gates on them and their drivers
that is about 0.45 pJ a decision for RDYB and 0.3 pJ for the outputs, some 7 pJ a conversion. Folding
the row in two would about halve these lines, and a select that reaches only the active slice would
take RDYB off the others.

Sampling switches
-----------------

The cell ``sampler`` (``tsense/sampler.py``) holds the switches that sample the bridge outputs onto the
DAC top plates. Two sampling gates connect SP to TP and SN to TN while SAMPLE is high, and the top-plate
short connects TP to TN while SHORT is high. Each is a transmission gate of an ``nfet_01v8`` with its body
on VSS and a ``pfet_01v8`` with its body in an nwell on VDD, the pfet gated by the complement. The gate
drives come from the control gates of the SAR on VDD (``tsense/sar.py``). The reset pulse after CLK falls
drives SHORT, and the sampling gates follow CLK low once the pulse is over. SAMPLE also pulses briefly
as CLK falls, while SHORT is turning on, so the sampling gates overlap the start of the short and are
break-before-make with it only at the end of the pulse (see Operation).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - SP, SN
     - inout
     - bridge outputs VP and VN
   * - TP, TN
     - inout
     - DAC top plates, which are also the comparator inputs
   * - SAMPLE, SAMPLEB
     - input
     - SAMPLE high and SAMPLEB low: both sampling gates on
   * - SHORT, SHORTB
     - input
     - SHORT high and SHORTB low: top plates shorted
   * - VDD, VSS
     - supply
     - VDD is the nwell of every pfet, VSS the substrate of every nfet

In sleep (CLK high) the control gates hold SAMPLE and SHORT at 0 V and SAMPLEB and SHORTB at VDD, and the
nwell stays on VDD, so all three gates are off. The drivers are in the always-on VDD domain and not on VDDG.
They are what holds these gates in sleep, and the gates must be held because the sampling switches load the
floating bridge.

Sizing
~~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Devices, L 0.15 um
     - On-resistance at ss, 0 C
   * - sampling gate, each
     - nfet 4 x 7 um, pfet 4 x 7 um
     - 1915 Ohm
   * - top-plate short
     - nfet 8 x 7 um, pfet 8 x 7 um
     - 967 Ohm

With 1.62 V and both terminals at mid-rail, either device has only about 0.8 V of gate drive, and at ss
the pfet is nearly off when cold. The nfet then carries nearly all the current, and the gate is slowest
cold. The row ``sampler_ron`` holds each gate under 3 kOhm at ss from 0 C to 120 C. We sized the nfet to
stay under 3 kOhm at the cold crossing (ss, 1.62 V, -20 C) as well, where 28 um reads 2637 Ohm. At ss the
kit's nfet is more resistive per um in narrow fingers and flat from 7 um up (78.9 kOhm um at 5 um,
53.5 kOhm um at 7 um and 52.7 kOhm um at 9 um, at 0 C), so every finger is 7 um and each gate has four. The
pfet has the same fingers, which keeps the two lines of the layout equal.

We chose ``pfet_01v8`` over ``pfet_01v8_hvt`` for the following reasons.

* At mid-rail the choice hardly matters, 1868 Ohm against 1909 Ohm at ss and 0 C.
* Above mid-rail the nfet fades. At 100 mV above mid-rail the high-Vt gate reads 23.2 kOhm against
  8.6 kOhm at 0 C, and 43.8 kOhm against 18.0 kOhm at -20 C. At the ends of the range one bridge output
  sits there.
* In sleep the pfet gates are at VDD, above both floating terminals, because the bridge floats near VSS
  (``doc/bridge.rst``) and the off nfets leak the top plates towards it. With a top plate discharged to VSS
  and the bridge at 0.9 V, 21.5 pA flow into the plate at tt and 27 C with the standard pfet and 14.4 pA
  with the high-Vt one, of which 20.7 pA and 13.6 pA are drawn from VDD.
* Only a terminal at VDD would make the standard pfet leak. With the bridge output at VDD and the plate at
  VSS it passes 3.2 nA, against 16 pA for the high-Vt pfet. This is why the bridge's rail pfets are
  high-Vt, but neither node here reaches VDD in sleep.

These figures are from the schematic, ``pytest -s tests/test_sampler_devices.py`` at commit b90653f.

The short discharges the two top plates in series. Each plate is 0.999 pF with the high MIM parameters
(``doc/dac.rst``) and this cell adds 141.5 fF to it in hold, so the difference sees 0.57 pF. From a
full-supply difference a quarter LSB (0.37 mV at 1.62 V) is 8.4 time constants away. Under 1 kOhm these fit
in 4.8 ns, inside the 5 ns that we allow, and the row ``sampler_short_ron`` holds that limit at ss from 0 C
to 120 C. At the cold crossing the short reads 1328 Ohm and takes 6.4 ns, which is still well inside the
20 ns top-plate short of the plan (review R7).

Layout
~~~~~~

* The nfets form the lower line and the pfets the upper one, inside their nwell ring on VDD. A p+ ring on
  VSS is placed around both.
* Each line has a P half and an N half, mirrored across a channel of metal2 trunks. The N half is drawn with
  the P and N nets swapped, so every layer up to metal1 and via1 is mirror-symmetric
  (``tests/test_sampler.py``).
* Each half is one diffusion, SP TP TN TP SP TP TN TP SP with a dummy on SP at each end. The four sampling
  fingers alternate SP and TP, and every TP region opens a pair of short fingers to TN and back. The short
  shares the TP regions of the sampling gate, and half of it lies in each half of the line.
* TP and TN have a trunk on each side of the channel. Two metal3 straps between the lines join them, and
  either strap is the mirror image of the other.
* The four gate ports are metal2 stubs on the axis, SP and TP are labelled on the left trunks and SN and TN
  on the right ones. The supplies are labelled on the metal1 of the rings.

The cell is clean in ``signoff run signoff/tsense.toml --only drc,lvs,pex`` at 54ef9ed, and its area is
443.02 um2.

Figures
~~~~~~~

From ``signoff sim signoff/tsense.toml sampler --samples 0 --corner C --at temp=T`` at 54ef9ed, with R and
C extracted. The ss columns at 0 C and 120 C are the judged points, and -20 C is the cold crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss, 0 C
     - ss, 120 C
     - ss, -20 C
     - tt, 27 C
   * - ``ron_p_ohm``
     -
     - 1914.9
     - 556.90
     - 2637.2
     - 292.01
   * - ``ron_n_ohm``
     -
     - 1915.0
     - 556.94
     - 2637.3
     - 292.08
   * - ``ron_max_ohm`` (``sampler_ron``)
     - 3000
     - 1915.0
     - 556.94
     - 2637.3
     - 292.08
   * - ``ron_short_ohm`` (``sampler_short_ron``)
     - 1000
     - 966.96
     - 286.31
     - 1328.3
     - 154.54
   * - ``ron_span_max_ohm`` (``sampler_ron_span``)
     - stretch
     - 8743.3
     - 815.76
     - 18024
     - 616.18
   * - ``load_p_ff``
     -
     - 141.49
     - 142.78
     - 141.20
     - 135.85
   * - ``load_n_ff``
     -
     - 141.50
     - 142.79
     - 141.20
     - 135.86

The bench measures each gate with 10 mV across it about mid-rail. The short is measured with each bridge
output held at its own top plate, so that the off sampling gates carry nothing. The span figure is the
larger gate's worst over mid-rail +-200 mV, and the load is read at 1 MHz with the top plates driven apart
about mid-rail and every gate off. The P and N sampling gates agree within 0.1 Ohm and their loads within
0.01 fF.

Input range
~~~~~~~~~~~

The resistance peaks about 100 mV above mid-rail, where neither device has much drive at 1.62 V. The
sampled bridge outputs span about +-100 mV about mid-rail at ss (``bridge_range`` 0.546 of the full
scale), so the output above mid-rail settles through up to 8.7 kOhm at 0 C besides its 50 kOhm bridge
resistance. That time constant is about 13% longer than at mid-rail, and about 30% longer at the cold
crossing. The convert bench, which judges ``bridge_settling``, will see this, and the stretch row
``sampler_ron_span`` prints the peak at every corner.

Top-plate load
~~~~~~~~~~~~~~

In hold each top plate sees about 141 fF from this cell at ss and 136 fF at tt. Part of it is the coupling
between TP and TN across the short's regions, which counts twice for a differential step. The load is
about 14% of the 0.999 pF top plate with the high MIM parameters and 17% of the 0.786 pF at nominal. The
attenuation slots must take it up when they are set again in the core (``doc/dac.rst``).
