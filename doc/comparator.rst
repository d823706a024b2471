Comparator
==========

The comparator is a StrongARM latch with an SR output latch. While CLK is low the reset pfets pull
the latch nodes AP and AN and the input-pair drains DP and DN to VDD. When CLK rises the tail
switches on, the input pair discharges DP and DN at a rate set by INP and INN, and the cross-coupled
nfets and pfets regenerate the difference on AP and AN. INP above INN pulls AN low. The SR latch
of two NAND gates holds the decision through the next reset, and RDY is the NAND of AP and AN, so it
is low during reset and rises once either latch node has fallen (review R2).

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
     - SR latch outputs, OUTP high when INP was above INN
   * - RDY
     - output
     - high once the decision is taken, low during reset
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
   * - SR latch and ready NANDs
     - nfet_01v8, pfet_01v8
     - 1.0 / 0.15

The input pair was sized for noise with a first hand estimate (``asaprim.analysis.strongarm_noise``).
Each input device's drain noise is integrated on its drain node for the time that node takes to fall
one nfet threshold, which gives sigma^2 = 4 kT gamma (Id/gm) / (C Vth). At SS (120 C, 1.62 V), with
Id/gm of 1/15 V for the wide pair, gamma of 1, Vth of 0.45 V and about 20 fF on each of DP and DN, the
estimate is 0.40 mV, or 0.27 LSB of the 1.48 mV step at 1.62 V, against the 0.25 LSB design target and
the 0.5 LSB row. The 4 x 4 um pair per side is chosen to bring DP and DN to that capacitance. The
noise bench and the sizing from a ``.noise`` run come with the next block of work.

Layout
------

The layout is built from the MOS row that the stack and pair primitives use, in four rows: the input
pair with the tail halves on either side, the latch nfets, the pfets inside an n+ tap ring, and the
output NAND nfets. Every row but the input row is drawn as a left half and again mirrored with the P
and N nets swapped, so AP and AN, DP and DN, and OUTP and OUTN see the same wiring. Metal1 buses run
along each row and end in a central channel of metal2 trunks; a net with trunks on both sides is
joined by a metal3 strap above the rows. A p+ tap ring tied to VSS surrounds the whole cell. Ports
are labelled on metal1 buses (INP, INN, VDD, VSS) and on metal2 trunks (CLK, RDY, OUTP, OUTN).

A first layout with full-width buses and the channel at one side gave a systematic offset of about
-6 mV (five of the 40 mismatch samples of the offset bench flipped between -7.2 mV and -2.6 mV),
because CLK, OUTP and OUTN coupled unequally into AP and AN. The mirrored layout brought the
nominal offset to 0.65 mV (``signoff sim signoff/tsense.toml offset --samples 0 --corner tt``).

Figures
-------

From ``signoff run signoff/tsense.toml`` on the extracted layout (``.ci/run`` on a clean clone,
2 cores, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - regeneration tau (ps)
     - 60.4
     - 97.7
     - 39.2
     - 66.8
     - 62.4

The offset over 40 mismatch samples at tt is 1.0 mV mean, and its mean plus and minus three sigma
are 10.4 mV and -8.4 mV. Both rows are stretch rows of the specification.

The regeneration tau is fitted on abs(AP - AN) between 50 mV and 400 mV after CLK rises, where the
local time constant is flat at every corner, and the fit is refused where the two halves of that
window differ by more than 30%. It was compared once with a second method: C/G of the latch at its
metastable point (CLK high, INP = INN), from the differential admittance at the regeneration
frequency. On the schematic at tt the transient fit gives 31.7 ps and C/G gives 19.95 fF / 0.838 mS
= 23.8 ps, a ratio of 1.33 (``pytest -s tests/test_regen_second_method.py``). The transient is slower
because the latch regenerates while DP and DN are still falling, where the static point has them near
ground. Extraction adds 21.7 fF of wiring and coupling capacitance to AP and 21.4 fF to AN (summed
from the capacitors of the extracted netlist), about as much again as the devices give at the metastable
point, so tau at tt doubles from 31.7 ps on the schematic to 60.4 ps. DP and DN carry 10.1 fF each.
