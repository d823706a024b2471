SAR ADC
=======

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
