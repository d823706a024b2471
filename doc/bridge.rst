Bridge
======

The bridge has four resistors in two arms between the rails A and B. VP hangs from rail A through
R2 (``res_xhigh_po``) and sits on rail B through R1 (``res_generic_nd``). VN has R3 (nd) above and
R4 (xhigh_po) below. With rail A at VDD this gives

    Vp - Vn = VDD (R_nd - R_po) / (R_nd + R_po),

which rises with temperature because nd has a positive coefficient and xhigh_po a negative one. Each
rail has a tri-state rail driver (the tri-state switch primitive) with its pfet to VDD and nfet to
VSS. Rail A's driver inverts DIR and rail B's follows it, so DIR = 0 puts rail A at VDD and rail B at
VSS, and DIR = 1 swaps them. While OFF is high both drivers are off and the bridge floats. The
drivers' logic is static CMOS with ``pfet_01v8_hvt`` for every PMOS, and only the four switches are
``pfet_01v8`` and ``nfet_01v8``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - DIR
     - input
     - bridge polarity, 0: rail A at VDD
   * - OFF
     - input
     - high: all four switches off, the bridge floats
   * - VP, VN
     - output
     - bridge outputs
   * - VDD, VSS
     - supply
     - VSS is also the body of both resistor arrays

Sizing
------

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn as
     - Value
   * - R1, R3
     - one interdigitated nd array, 0.5 um wide, 10 segments of 41.5 um each, one dummy at each end
     - 99.5 kOhm at 50 C in the kit
   * - R2, R4
     - one interdigitated xhigh_po array, 0.69 um wide, 4 segments of 8.395 um each, one dummy at each end
     - 105.9 kOhm in the kit, 99.5 kOhm at 50 C with the documented coefficients
   * - rail drivers
     - pfet 2 x 2.5 um, nfet 2 x 1.0 um, L 0.15 um; logic at 0.42 um
     - under 1 kOhm each at every corner

The xhigh_po resistors are sized to balance the bridge at 50 C with the body coefficients of the kit's
model card (TC1 -2.47e-3/K and TC2 2.7e-6/K^2 from 25 C). ngspice drops these coefficients, so in the
kit simulations the po resistors stay at their 25 C value and the bridge is off balance by -55 mV at
50 C. We chose 0.69 um for the xhigh_po width rather than the narrowest 0.35 um. For the same
resistance this has four times the area, so the mismatch sigma halves. In 30 mismatch samples at tt the
two xhigh_po resistors spread by about 1% sigma each, and their ratio error reached 3.2%
(``signoff sim signoff/primitives.toml rratio_po --corner tt --samples 30``). That is about 6 mV sigma
of bridge offset. The same command on the earlier 0.35 um point gave 6.8%.

Hand analysis
-------------

``asaprim.analysis`` holds the bridge transfer (alpha_nd - alpha_po) VDD dT / ((alpha_nd + alpha_po)
dT + 2 R0), the energy of a powered phase and the node time constant. Each was compared once with
ngspice on the bridge's netlist (``pytest -s tests/test_bridge_hand.py``, tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated
     - Hand
   * - Vp - Vn at -20 C, documented coefficients
     - -240.6 mV
     - -235.9 mV
   * - Vp - Vn at 50 C
     - -0.3 mV
     - 0
   * - Vp - Vn at 120 C
     - +238.8 mV
     - +254.5 mV
   * - energy from VDD over a 400 ns on-time, 1 pF on each output
     - 14.84 pJ
     - 14.48 pJ
   * - output node time constant with that load
     - 55.2 ns
     - 56.7 ns

The transfer is linear in both coefficients, so it misses their second-order terms, which take 6% at
120 C. The first version of the energy formula charged each output node for C VDD^2 / 2, and this
comparison showed it a factor of two high on the dynamic part. While a node charges to VDD/2, its
lower resistor draws less than its share, so a node costs only C VDD^2 / 4. With that, the energy
over an on-time of 5 tau is 3 (C_bridge + C_DAC) VDD^2 per output node, the formula of *A 2.18-pJ/
conversion, 1656-um2 Temperature Sensor With a 0.61-pJ·K2 FoM and 52-pW Stand-By Power*,
Section II-A, and a unit test checks that identity.

Sign-off figures
----------------

From ``.ci/run`` on a clean clone of commit 3241ba4 with an empty HOME on 2 cores (2026-12-23), with R
and C extracted (``parasitics = "rc"``):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - bridge_range, fraction of full scale
     - 1
     - 0.277
     - 0.543
     - 0.437
     - 0.277
     - 0.277
   * - bridge_switch_ron (Ohm)
     - 1000
     - 806
     - 998
     - 689
     - 868
     - 757
   * - bridge_sleep_conducting
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bridge_sleep_leakage at 27 C (pA)
     - 100, tt only
     - 83.6
     -
     -
     -
     -

The switch row is met by 2 Ohm at ss. Before the row primitive put metal1 straps over every
source/drain contact, a one-off rc run of the bridge bench on the layout of commit b8eabee gave
1203.7 Ohm there. The leakage row is judged at tt only. The fault ``bridge_tied_to_vdd`` is caught by
``bridge_sleep_conducting`` in the same run.

The range and switch rows cover -20 C, 50 C and 120 C at each corner's process and supply.

In sleep at tt the bridge cell draws 81.5 pA on its schematic, in one-off ngspice runs of
``build/spice/bridge.spice`` outside the repository, first whole and then with the resistors, the
switch pfets and the switch nfets left out in turn. The drivers' logic takes 24.5 pA and
the switches 8 pA, and the nd arrays' junctions to the substrate take the other 49 pA, because the
floating bridge settles near VDD. The plan's standby budget gives the bridge 20 pA and the always-on
control 80 pA, so the bridge alone is over its share, while the cell as a whole stays inside the two
together. The specification's standby row is 10 nW, so this is a question of the budget and not of
the limit. The fault ``bridge_tied_to_vdd`` (both pfets on in sleep) is caught by
``bridge_sleep_conducting``, which reads 2.

xhigh_po study
--------------

``python -m tsense.xhigh_po_study --out DIR`` runs the bridge netlist at tt and 1.8 V from -20 C to
120 C in 10 K steps, both DIR, in four cases. The documented coefficients are applied by setting each
xhigh_po instance's length so that its body follows them (the body is proportional to l - 0.0592 um
in the kit's model, and the heads are left as they are). The skews move the nd lengths and the
xhigh_po bodies by three sigma of their sheet spreads, 2.5% and 4%, in opposite directions. The
figures below are from the run on 2026-12-23 at commit be574fb.

.. list-table::
   :header-rows: 1

   * - Case
     - -20 C, DIR 0 (mV)
     - 50 C (mV)
     - 120 C (mV)
   * - kit as ngspice reads it
     - -144.0
     - -55.0
     - +31.9
   * - documented coefficients
     - -240.6
     - -0.3
     - +238.8
   * - documented, nd +3 sigma, xhigh_po -3 sigma
     - -64.4
     - +176.3
     - +409.7
   * - documented, nd -3 sigma, xhigh_po +3 sigma
     - -404.9
     - -169.4
     - +70.9

DIR = 1 gives the same figures with the sign turned, to within 0.2 mV. The largest differential is
409.7 mV, 10.3 mV inside the +-420 mV full scale. That margin is less than the 3-sigma xhigh_po
mismatch offset (about 19 mV) plus the 3-sigma comparator offset added in full (9.2 mV with C
alone; with R and C the nominal offset is -10.9 mV at tt and the 40-sample band reaches -20.9 mV,
``doc/comparator.rst``). Added as
root sum of squares with the skew, which is itself a 3-sigma case, the three stay inside. The
range_clip row of the temperature study, with 40 mismatch samples at every corner, will judge this. It
is not built yet.

After a two-point trim at 0 C and 100 C, the residual with the documented coefficients is +0.19 K at
-20 C, +0.09 K at 50 C and -0.38 K at 120 C. The kit gives -0.38 K, +0.42 K and -0.43 K. A correction
c T (T - 100) zero at both trim points fits c = -3.58e-5 /K for the documented coefficients and
-1.70e-4 /K for the kit. The two curvatures have the same sign, and applying the kit's correction to
a part that follows the documented coefficients leaves at most 0.6 K. The correction to publish for
users of the sensor is the documented one, c = -3.58e-5 /K, which leaves -0.29 K at 120 C and +0.28 K
at -20 C.

The curvature hangs on the xhigh_po TC2. With TC1 alone (TC2 set to zero in the study script, a
one-off run at the same commit) the residual is +1.81 K at -20 C, -1.92 K at 50 C and +1.87 K at
120 C, and c = +7.66e-4 /K, the opposite sign to the kit's. Applied to such a part, the kit's
correction would leave -2.3 K at 50 C, outside the +-2 K rows. The kit-fitted correction is
therefore kept for the sign-off bench only, and the correction for users must come from the
documented coefficients, with the TC2 of real parts measured before it is published.
