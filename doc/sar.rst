SAR logic and sampling switches
===============================

The ``sar`` cell holds the asynchronous successive-approximation logic of the sensor's ADC, the drivers of
the 32 DAC bottom-plate halves, the comparator clock loop, the on-chip reset pulse, the drivers of the
sampling and top-plate short gates, and the DONE gate. Nine identical bit slices and the loop run on
VDDG, the gated supply. The reset pulse, the gate drivers and the DONE gate run on VDD, so they hold
their outputs in sleep and while VDDG comes up.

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
     - high holds DONE low (isolation from the power-gating sequencer)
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
     - sampling gates, on from the end of the reset pulse until CLK rises
   * - SHORT, SHORTB
     - out
     - VDD
     - top-plate short during the reset pulse; SHORT also resets the slices
   * - DONE
     - out
     - VDD
     - high once the ninth decision is in, only while CLK is high and ISO low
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
three, so RDYB arrives after the decision it selects. CMPCLK rises again once RDYB has risen at the loop
and two inverters more. Because both edges of CMPCLK wait for RDYB at the loop, RDYB stays low at the
slices for a whole round trip of the loop whatever the comparator's own reset delay. An earlier loop took
the clock's fall from RDY directly and was 10% faster at ss, but with a comparator stand-in whose RDY
falls 0.3 ns after its clock the RDYB pulse was too short to set a flag at all. After the ninth decision the last slice's DEC holds CMPCLK low and raises the raw done.

DONE is a NOR of the inverted raw done, CLK inverted and ISO, on VDD. While CLK is low it cannot rise,
whatever the VDDG logic does while VDDG comes up (review S2). ISO is for the sequencer of the power gate,
which isolates the VDDG domain before the header opens (review A1). The code bits go to the memory
without a gate of their own, since the memory's write enable held low isolates them there.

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
     - 55.5
     - 5.73
     - 6.5
   * - ss, 1.62 V, 0 C
     - 67.9
     - 7.04
     - 6.4
   * - ss, 1.62 V, -20 C (crossing)
     - 71.2
     - 7.40
     - 5.6
   * - ff, 1.62 V, 120 C (crossing)
     - 40.5
     - 4.21
     - 10.1
   * - tt, 1.8 V, 27 C
     - 38.9
     - 4.01
     - 12.6

The figures are from ``signoff sim signoff/tsense.toml sar_loop --samples 0`` with ``--corner ss --at
temp=120``, ``--at temp=0`` and ``--at temp=-20``, ``--corner ff --at temp=120 --at vdd=1.62`` and
``--corner tt --at temp=27``, at 15edd64.

At ss, 120 C a decision takes about 5.8 ns. In the run with ideal switches at 2537f33 the comparator's
CLK to RDY was 1.7 to 3.1 ns of it, its RDY fell 1.2 ns after its clock, and CMPCLK fell 0.74 ns after
RDY and rose 1.6 ns after RDY had fallen. The loop misses the plan's 45 ns at every ss point
(``signoff/pending``). From 0 C to 120 C it stays inside the 70 ns that the conversion time leaves
after 420 ns of CLK low and 10 ns of wake and sleep entry, and at the cold crossing it is 1.2 ns past
it, where the conversion time has no row.

The low phase must also last the comparator's reset, 1.18 ns at tt and 0.99 ns at ff on the duty-cycle
study, which the two inverters after RDYF set where the gates are fast. At ss the comparator's own RDY
fall of 1.2 ns and the round trip through the RDYB line take longer than its reset needs, so a delay
that followed the comparator's reset rather than the gates would save time there.

VDDG spread is the largest less the smallest VDDG at the comparator clocks that follow a DAC step. It
holds the steady drop across the stand-in as the loop's current changes from decision to decision, and
it is not the differential error of the DAC, since the split halves see VDDG on both sides alike.

Sleep
-----

Asleep, CLK and ISO are high and the clamp holds VDDG at VSS. The VDD part then holds SAMPLE and SHORT
low and SAMPLEB and SHORTB at VDD, and DONE low through ISO. The SAR draws 5.97 pA from VDD at tt, 27 C
with gmin at 1e-15 (``signoff sim signoff/tsense.toml sar_leak --corner tt``, at 2537f33), against the
own row's 20 pA.

The cell is 5187 um2 (340 um by 15.3 um), from ``signoff run signoff/tsense.toml --only drc,lvs,pex`` at
2537f33.

Energy
------

From CLK rising to DONE the bench draws 18.2 pJ from VDD at tt with the sampler (``signoff sim
signoff/tsense.toml sar_loop --corner tt --at temp=27``, printed as ``energy_pj``, at 15edd64) and drew
18.5 pJ with ideal switches at 2537f33, the header stand-in's loss included. CI runs the bench at ss
only, for its time. We split the run at 2537f33 once by a copy of its deck with a 0 V source in the comparator's supply:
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
drives SHORT, and the sampling gates follow CLK low once the pulse is over, so the short is never on
together with the sampling gates.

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
