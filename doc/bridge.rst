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
drivers' logic is static CMOS, and every PMOS of the cell, the two rail pfets included, is
``pfet_01v8_hvt``. The rail nfets are ``nfet_01v8``.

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
     - 99.5 kOhm at 50 C in the kit, on the schematic netlist
   * - R2, R4
     - one interdigitated xhigh_po array, 0.69 um wide, 4 segments of 8.395 um each, one dummy at each end
     - 105.9 kOhm in the kit, 99.5 kOhm at 50 C with the documented coefficients, on the schematic
       netlist
   * - rail drivers
     - high-Vt pfet 2 x 7.5 um, nfet 2 x 1.0 um, L 0.15 um; logic at 0.42 um
     - under 1 kOhm each at every corner

The xhigh_po resistors are sized to balance the bridge at 50 C with the body coefficients of the kit's
model card (TC1 -2.47e-3/K and TC2 2.7e-6/K^2 from 25 C). ngspice drops these coefficients, so in the
kit simulations the po resistors stay at their 25 C value and the schematic netlist is off balance by
-55 mV at 50 C. Extracted, the links between the nd segments add resistance of their own, so the nd arms
read above 99.5 kOhm. That moves Vp - Vn up with DIR 0 and down with DIR 1 at every temperature, and the
extracted bridge is less far off balance at 50 C. We chose 0.69 um for the xhigh_po width rather than
the narrowest 0.35 um. For the same resistance this has four times the area, so the mismatch sigma
halves. In 30 mismatch samples at tt the two xhigh_po resistors spread by about 1% sigma each, and their
ratio error reached 3.2% (``signoff sim signoff/primitives.toml rratio_po --corner tt --samples 30``).
That is about 6 mV sigma of bridge offset. The same command on the earlier 0.35 um point gave 6.8%.

Hand analysis
-------------

``asaprim.analysis`` holds the bridge transfer (alpha_nd - alpha_po) VDD dT / ((alpha_nd + alpha_po)
dT + 2 R0), the energy of a powered phase and the node time constant. Each was compared once with
ngspice on the bridge's schematic netlist (``pytest -s tests/test_bridge_hand.py`` at commit f53fa24,
tt). The kit point checks the sign of ``bridge_differential``, which returned Vn - Vp until this
comparison was added.

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated
     - Hand
   * - Vp - Vn at -20 C, documented coefficients
     - -241.6 mV
     - -235.9 mV
   * - Vp - Vn at 50 C
     - -0.3 mV
     - 0
   * - Vp - Vn at 120 C
     - +239.9 mV
     - +254.5 mV
   * - Vp - Vn at 120 C, the kit as ngspice reads it, from the two resistances
     - +32.00 mV
     - +31.58 mV
   * - energy from VDD over a 400 ns on-time, 1 pF on each output
     - 14.96 pJ
     - 14.51 pJ
   * - output node time constant with that load
     - 54.9 ns
     - 56.6 ns

The transfer is linear in both coefficients, so it misses their second-order terms, which take 6% at
120 C. The first version of the energy formula charged each output node for C VDD^2 / 2, and this
comparison showed it a factor of two high on the dynamic part. While a node charges to VDD/2, its
lower resistor draws less than its share, so a node costs only C VDD^2 / 4. With that, the bridge's
whole energy over an on-time of 5 tau is 3 (C_bridge + C_DAC) VDD^2, where C_bridge and C_DAC are the
capacitances on each output node. This is the formula of *A 2.18-pJ/
conversion, 1656-um2 Temperature Sensor With a 0.61-pJ·K2 FoM and 52-pW Stand-By Power*,
Section II-A, and a unit test checks that identity.

Sleep state
-----------

In sleep both drivers are off and the bridge floats. In the sensor its outputs meet the off sampling
switches. Their gates are held off from VDD in sleep (``doc/sar.rst``), but the top plates behind them
float and their junctions leak, so the bridge can be pulled anywhere down to VSS. The bridge bench
therefore sleeps each DIR three ways: with VP and VN open, with 10 GOhm from each to VSS,
and with both held at VSS. ``bridge_sleep_leakage`` is the worst of the six at 27 C, and
``bridge_sleep_conducting`` counts the switches with gate drive in all six.

The first rail pfets were standard-Vt, 2 x 2.5 um. Unloaded, the bridge settled at 1.25 V, where the
pfet and nfet leakage balance. Any load pulls it down, and the pfet then leaks at up to the whole supply
(about 320 pA/um at tt). The rail pfets are now ``pfet_01v8_hvt``. Their off current is about 3 pA a
finger at tt and 27 C whatever the finger width, so they have two wide fingers, and the floating bridge
now settles near VSS. The fingers are 7.5 um wide, because the kit's ff corner makes high-Vt fingers of
3.5 um to 6.5 um up to 2.6 times more resistive than at tt. A first try at 2 x 4.5 um (commit 5679644) read 1076 Ohm at
ff with 1.62 V, over the switch limit. From 7 um up, ff is within 2% of tt
(``tests/test_switch_pfet_width.py``).

The sleep currents and switch resistances below are from ``signoff sim signoff/tsense.toml bridge
--corner C --samples 0`` with R and C extracted, at the corner each row names. Before is the layout of
commit a75aa6d with the new bench (the ss resistance is from ``.ci/run`` at 3241ba4), after is commit
f53fa24. The energy and the time constant are from the hand comparison above
(``pytest -s tests/test_bridge_hand.py`` at a75aa6d and at f53fa24), on the schematic, with 1 pF on
each output.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, standard-Vt 2 x 2.5 um
     - After, high-Vt 2 x 7.5 um
   * - sleep current at tt, outputs open (DIR 0 / DIR 1)
     - 81.4 / 83.6 pA
     - 31.9 / 34.1 pA
   * - sleep current at tt, 10 GOhm to VSS
     - 229.4 / 231.6 pA
     - 33.2 / 35.4 pA
   * - sleep current at tt, outputs held at VSS
     - 1958.6 / 1960.8 pA
     - 33.7 / 35.9 pA
   * - worst switch on-resistance at tt
     - 806 Ohm
     - 585 Ohm
   * - worst switch on-resistance at ss
     - 998 Ohm
     - 738 Ohm
   * - energy over a 400 ns on-time
     - 14.84 pJ
     - 14.96 pJ
   * - output node time constant
     - 55.2 ns
     - 54.9 ns

The worst switch is now the nfet at ss. The energy rises by 0.8%. The lower pfet resistance lets a
little more static current flow, which we expect to be the cause, but the two were not separated. The
gate charge of the wider pfets at each wake-up is not in these
benches.

Sign-off figures
----------------

From ``signoff sim signoff/tsense.toml bridge --corner C --samples 0`` at each corner at commit f53fa24,
with R and C extracted (``parasitics = "rc"``):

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
     - 0.279
     - 0.546
     - 0.439
     - 0.279
     - 0.279
   * - bridge_switch_ron (Ohm)
     - 1000
     - 585
     - 738
     - 481
     - 553
     - 620
   * - bridge_sleep_conducting
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bridge_sleep_leakage at 27 C (pA)
     - 100, tt only
     - 35.9
     -
     -
     -
     -

The range and switch rows cover -20 C, 50 C and 120 C at each corner's process and supply. The
leakage row is judged at tt only, and the bench reads 23.9 pA at ss and 62.1 pA at ff. These leakage
figures were read with ngspice's default gmin. The bench now sets gmin to 1e-15 (review C3), and
``signoff sim signoff/tsense.toml bridge --corner tt`` at the commit of the DAC note (``doc/dac.rst``)
reads 13.4 pA for the row. The fault
``bridge_tied_to_vdd`` (both pfets on in sleep) is caught by ``bridge_sleep_conducting``.

Crossings
---------

The bench was run once at the two crossings of the specification's corners,
``--corner ss --at temp=-20`` and ``--corner ff --at vdd=1.62 --at temp=120``, at commit f53fa24. The
bench sets its own temperatures, so only the supply of the second differs from its corner. At ss the
figures are those of the ss corner. At ff with 1.62 V the range is 0.438, the worst switch 564 Ohm and
the sleep current 25.2 pA, and no switch conducts in sleep. This is the crossing that found the ff
bump of the 4.5 um fingers.

xhigh_po study
--------------

``python -m tsense.xhigh_po_study --out DIR`` runs the schematic netlist of the bridge at tt and 1.8 V
from -20 C to 120 C in 10 K steps, both DIR, in four cases. The documented coefficients are applied by
setting each xhigh_po instance's length so that its body follows them (the body is proportional to
l - 0.0592 um in the kit's model, and the heads are left as they are). The skews move the nd lengths
and the xhigh_po bodies by three sigma of their sheet spreads, 2.5% and 4%, in opposite directions. The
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

DIR = 1 gives the same figures with the sign turned, to within 0.2 mV. On the schematic netlist the
largest differential is 409.7 mV, against the +-420 mV full scale of the DAC alone. Neither figure gives
the sensor's range margin. The extracted nd arms (see Sizing) move the largest case towards the end of
the full scale. The sampling switches and the comparator in reset load the top plates in the sensor, so
the DAC's steps give a smaller full scale there than the DAC alone (``doc/dac.rst``). The margin must
therefore be judged on the extracted bridge against the full scale with the DAC's real plate load,
together with the 3-sigma xhigh_po mismatch offset (about 19 mV) and the comparator offset (with R and C
the nominal offset is -10.9 mV at tt and the 40-sample band reaches -20.9 mV, ``doc/comparator.rst``).
This is the range_clip row of the temperature study, with 40 mismatch samples at every corner. It is not
built yet.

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
