Design review table
===================

The findings R0 to R12 come from *Design review of the sensor plan*, and S1 to
S4 from a second reading of the plan and specification. B1 to B6 come from the review of the built
comparator and bridge, A1 to A4 from the review of the plan's ADC part, C1 to C4 from the review of the
repaired comparator and bridge, and D1 to D3 from the review of the power gate and memory part, all in
the same record. I32 comes from issue 32 of the project, on the documents.
Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that checks it so far, or the part it waits for.
Bench wall times are from ``.ci/run`` on a clean clone with 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R0
     - ngspice drops the tc1 and tc2 of ``res_xhigh_po`` (a voltage-dependent resistor body), so the
       simulated bridge shows only the nd part of the transfer.
     - high
     - Range designed for the documented coefficients; sign-off on the kit as ngspice reads it; a
       study sets each xhigh_po length per temperature.
     - ``tests/test_kit_r0.py`` prints both resistors from the kit at tt: nd 90.03 kOhm at -20 C and
       109.55 kOhm at 120 C, xhigh_po 107.46 kOhm and 107.42 kOhm. Only nd moves. The xhigh_po
       study (``python -m tsense.xhigh_po_study``, ``doc/bridge.rst``) gives +-239 mV over -20 C to
       120 C with the documented coefficients, against -144 mV to +32 mV with the kit.
   * - R1
     - Split-half DAC bits of one unit would need half-unit MIMs under the capm.1 width.
     - high
     - Bits 7 to 3 of 32 to 2 units, bits 2 to 0 of 8, 4 and 2 units behind a 2-unit bridge capacitor.
     - ``tests/test_capacitor_array.py`` holds every drawn MIM and netlist unit at 1.0 um and every half
       of the DAC's bits at a whole number of units with equal H and L counts. The three sweep points
       of the capacitor array and the ``dac`` are clean in Magic and KLayout DRC (``.ci/run`` at
       bb241e2). The carry bench at the bit-3 to sub-array boundary waits for the ``adc``.
   * - R2
     - Ready taken from the SR latch outputs never falls, so the loop stalls.
     - high
     - Ready from the output latch gated by the resolved latch nodes, QP = NAND(BP, OUTN),
       QN = NAND(BN, OUTP), RDY = NAND(QP, QN), so it falls with CLK and rises only once the outputs
       hold the new decision (review B1 replaced the first fix, a NAND of AP and AN).
     - Row ``comparator_ready_after_output``: RDY 379.1 ps to 732.0 ps after the later output over
       the five corners, 2 LSB down to 0.001 LSB about the threshold (``.ci/run`` at 3241ba4,
       ``doc/comparator.rst``). The convert bench that counts nine comparator clocks waits for the SAR.
   * - R3
     - The two resistor types spread independently; at a 3-sigma skew a ±340 mV range clips.
     - high
     - Full scale ±420 mV.
     - The xhigh_po study with both 3-sigma skews reaches 409.7 mV on the schematic netlist, before
       the xhigh_po mismatch (about 6 mV sigma of offset) and the comparator offset are added
       (``doc/bridge.rst``). The extracted nd arms read higher and the sensor's plate load lowers the
       full scale, so row ``range_clip`` judges the margin on the extracted bridge. It waits for the
       temperature study.
   * - R4
     - A quarter-width input device reaches no row.
     - high
     - The temperature bench uses the sample's own comparator offset and clips as the SAR does; row
       ``range_clip``; the noise bench finds the 50% point before it fits.
     - The noise bench finds the 50% point without noise by bisection over the full scale, +-256 LSB,
       and centres its levels there (``benches/noise_bench.py``). The offset and memory benches find
       their thresholds the same way before they ramp. The fault ``narrow_input_device`` exists and is
       caught by the own row ``comparator_offset_margin`` (+148.3 mV against +-30 mV at tt, a one-off
       run of the patched clone at 3241ba4; the faults check of ``.ci/run`` at 3241ba4 passes). The
       range_clip row waits for the temperature study.
   * - R5
     - With one DIR pair per reading, the temperature rows fail at the allowed noise.
     - high
     - Each reading and trim point is the mean of 16 DIR pairs; design target 0.25 LSB at SS.
     - Row ``comparator_noise``: 0.1763 LSB at SS with R and C extracted, under the 0.25 LSB target
       (``.ci/run`` at 3241ba4, ``doc/comparator.rst``). The 16-pair mean waits for the
       behavioural loop.
   * - R6
     - Sign-off cannot end in 60 minutes on 2 cores with whole-sensor sweeps.
     - high
     - Temperature and DNL benches on the extracted ``core``; 100 core-minutes in all.
     - ``.ci/run`` on a clean clone of 3241ba4 with 2 cores (``taskset -c 0,1``) and an empty HOME,
       with R and C extraction: 1837 s in all. Spec check of ``tsense`` 1643 s, its faults 106 s;
       ``primitives`` spec 13 s. The noise bench was shortened to about 330 s a corner and the
       comparator decks use the KLU solver to get there. With the DAC, ``.ci/run`` on a clean clone
       of d72fa61 pinned to 2 cores (``taskset -c 0,1``) with an empty HOME took 2201 s: spec check
       of ``tsense`` 1851 s, its five faults 136 s, ``primitives`` spec 28 s. Alone on the same two
       cores the ``dnl`` bench (5 corners and 40 samples) took 40.5 s, 1.35 core-minutes, and the
       ``bridge`` bench 18.9 s, inside their 8-minute line; the comparator benches still take most of
       the spec check (review C2). The temperature bench is not built yet. With the SAR's benches,
       ``.ci/run`` on a clean clone of f9c1dc1 on the same two cores with an empty HOME took 4093 s, past
       the hour: spec check of ``tsense`` 3706 s, its faults 141 s, the tests 195 s. Read from the
       run folders' file times, ``sar`` took 41.9 core-minutes at five corners, ``sar_wakeup`` 15.3,
       ``sar_loop`` 5.2 (two runs), ``sar_leak`` and ``sampler`` 0.2 each. The plan's budget has no line
       for the SAR's benches, so they are cut to fit: ``sar`` and ``sar_wakeup`` run at ss and ff
       (reasons in the rows, the other corners outside CI in ``doc/sar.rst``), and since the cut of
       review C2 ``sar_wakeup`` at fs too; the gap is the pending row ``plan:miss:sar_corners``.
       ``.ci/run`` on clean clones on the same two cores took 3348 s at 8242575 (``sar_wakeup`` still at
       tt, ss and ff; spec check 2958 s, tests 188 s) and 3407 s at 8b00c16 (spec check 2969 s), each
       with another CI run on other cores of the machine for part of its time. The tests then run on
       both cores (66cf3ac, 99 s against 188 s alone on this machine). At 42222c3, alone on the
       machine, ``.ci/run`` took 3400 s: spec check of ``tsense`` 3077 s, tests 96 s. That leaves 3.3
       minutes of the hour, so the next bench must come with a cut of its own. With the cut of review
       C2 and ``sar_wakeup`` also at fs, ``.ci/run`` on a clean clone of 790b7fe on the same two cores
       with an empty HOME took 3255 s: spec check of ``tsense`` 2896 s, its faults 172 s, the tests
       119 s. From the run folders the comparator benches took 57 core-minutes, ``sar`` 18.5 at two
       corners and ``sar_wakeup`` 10.1 at three. Other runs used the machine's other cores for part
       of that time. The same check at 58d3f14, alone on the machine, took 3473 s (spec check 3145 s
       against 2896 s, tests 103 s) on the same decks, with the SAR benches 11 to 17% and the noise
       bench 8% slower than at 790b7fe. Runs of the same decks thus spread by about 4 minutes, and the
       slower one leaves 2 minutes of the hour.
   * - R7
     - Bridge settling at SS is only about 4 tau in 320 ns.
     - medium
     - CLK low at least 400 ns, 20 ns top-plate short, row ``bridge_settling``.
     - Waits for the convert bench.
   * - R8
     - VDDG droop after a DAC step is invisible to static DNL benches.
     - medium
     - VDDG error under 3 mV at the next decision; DAC delay set from the recovery at SS.
     - The SAR's loop delay is built (``doc/sar.rst``); the 3 mV is not met yet. The ``sar_loop`` bench
       runs the extracted SAR, comparator, DAC and sampler with VDDG through a 228 Ohm stand-in for the
       header and 0.5 pF. At the comparator clocks that follow a DAC step VDDG spreads over 5.0 mV at
       ss, 120 C, 5.8 mV at 0 C and 5.7 mV at -20 C (stretch row ``sar_vddg_spread``, at f9c1dc1), past the
       3 mV (``plan:miss:vddg_spread``). Through the same stand-in it is larger where the loop is
       faster, 11.1 mV at tt and 15.0 mV at ff, 1.98 V, -20 C (``doc/sar.rst``). A difference of
       VDDG between two decisions weighs the bits already decided differently, about 0.46 LSB on code
       383 for 5.8 mV, so the carry rows will see it.
       The slower loop at 92e9d6a held 2.25 mV at 0 C but took 72.7 ns, past the 70 ns that
       conversion_time leaves. With the stand-in at 114 Ohm the loop at f9c1dc1 holds 2.32 mV at ss, 0 C,
       2.24 mV at -20 C and 2.73 mV at 120 C, and no header size has been run at tt or ff. The header
       is sized with the power gate from this bench to hold the spread at every corner
       (``plan:cell:powergate``), and the carry bench on the extracted ``adc`` judges the differential
       error.
   * - R9
     - A short MSB cannot fail ``dnl_max``.
     - medium
     - The fault is aimed at ``dnl_min`` and ``carry_dnl_min``.
     - ``tests/test_dnl.py`` runs the loop at 30 units (dnl_min -1.00 LSB, dnl_max +0.032 LSB) and at
       34 units (dnl_max +7.73 LSB, since a long MSB widens codes 255 and 256 by its whole excess; the
       case as first written expected about +1 LSB and stays in as a listed miss). The fault
       ``msb_short_two_units`` is caught by ``dnl_min`` (-1 LSB at tt, a one-off run of the patched tree
       at bb241e2, ``doc/dac.rst``). Its ``_carry`` twin waits for the carry bench.
   * - R10
     - Equal resistor types make the trim divide by zero.
     - medium
     - A sample with a trim span under half the expected span reports a large finite error.
     - ``asaprim.analysis.two_point_residual`` refuses equal trim readings (``tests/test_analysis.py``);
       the large finite error waits for the temperature study.
   * - R11
     - Energy and time per conversion or per DIR pair.
     - medium
     - Rows hold per conversion; the convert bench and datasheet also give the pair.
     - Waits for the convert bench.
   * - R12
     - A ±1 LSB cross-check tolerance hides about 1 K.
     - medium
     - Whole-sensor transient at tt, ss and ff, mean code error within ±0.25 LSB over several seeds.
     - Waits for the whole sensor.
   * - S1
     - The batch correction fitted to kit runs has the opposite curvature to silicon with the documented
       xhigh_po coefficients, so applied to a real part it roughly doubles the error at 50 C.
     - high
     - Fit a second correction to the documented-coefficient study and publish that one; keep the
       kit-fitted one for the sign-off bench; hold the study to ±2 K with the published correction.
     - Holds for the plan: with the linear bridge transfer and trim at 0 C and 100 C, the kit residual
       is +1.68 K at 50 C and -1.54 K at 120 C, the documented one -1.31 K and +1.31 K
       (``pytest -s tests/test_analysis.py``), so the kit correction leaves about -3.0 K at 50 C on
       silicon. On the drawn bridge (``doc/bridge.rst``) the sign depends on the xhigh_po TC2: with
       the model card's 2.7e-6/K^2 the documented curvature has the kit's sign and the kit correction
       leaves at most 0.6 K, with TC1 alone it is opposite and leaves -2.3 K at 50 C. The published
       correction comes from the documented study. Holding it to ±2 K waits for the temperature study.
   * - S2
     - At wake-up the SAR logic can pulse DONE while VDDG rises, which writes a random code into the
       memory and raises the port's DONE before the sample is taken.
     - high
     - SAR DONE is blocked in VDD-domain logic while CLK is low, before the memory write, the port and
       the power-gating latch; the port's DONE is held on VDD through sleep until CLK falls.
     - Fixed in the SAR (``tsense/sar.py``): DONE is a NOR on VDD of the inverted raw done, CLK
       inverted and ISO, so it cannot rise while CLK is low once CLKB has risen. Over CLKB's delay only
       ISO holds it, so the sequencer must keep ISO high after CLK falls until CLKB has risen
       (``plan:cell:powergate``). The bench releases ISO 1 ns after CLK and does not test that
       condition. The own row ``done_at_wakeup`` (bench
       ``sar_wakeup``) counts DONE rising before the ninth decision, or not at all, from VDDG collapsed
       or slid part way and several initial states of the flags and tokens: six pairings of three sleep
       levels and four states, every state but one from a collapsed VDDG. It reads 0 at every corner
       (``signoff sim signoff/tsense.toml sar_wakeup`` at f9c1dc1, ``doc/sar.rst``), and CI judges it at
       ss, ff and fs for its time (R6). The memory write and
       the power-gating latch take this DONE with the power gate and memory.
   * - S3
     - The energy bench can miss the VDDG recharge after a real sleep, since only leakage discharges
       VDDG between two conversions of one transient.
     - high
     - Each measured conversion starts from the long-sleep state with VDDG and its nodes collapsed;
       energy is integrated from CLK falling until VDDG is off, and the larger DIR figure is reported.
     - Holds for the plan. Waits for the convert bench.
   * - S4
     - Stepping the input by 0.25 LSB quantises each code width, so DNL of ±0.7 LSB reads ±0.5 LSB.
     - medium
     - Each code edge found by bisection to 0.02 LSB or better, DNL from the edges, and the remaining
       edge uncertainty added to the worst figure before the limit.
     - Holds for the plan. Waits for the carry bench.
   * - B1
     - RDY = NAND(AP, AN) rises at the metastable point, where AP = AN = 0.844 V gives RDY = 1.59 V
       with both outputs low, and after an opposite 1 nV decision RDY led OUTN by 247 ps.
     - high
     - RDY is a completion signal from the output latch: QP = NAND(BP, OUTN), QN = NAND(BN, OUTP),
       RDY = NAND(QP, QN). The own binding row ``comparator_ready_after_output`` (RDY after the
       later output, at least 0 ps) covers 2 LSB down to 0.001 LSB about the threshold, both signs,
       each after an opposite decision, at every corner.
     - Rerun before the change on the schematic at tt: RDY 1.59 V at the metastable point, and RDY
       381 ps after CLK at 1 nV with OUTN crossing some 225 ps later. After the change
       ``tests/test_ready_metastable.py`` holds RDY low at that point (0.000 V), and the row reads
       379.1 ps at ff to 732.0 ps at ss (``.ci/run`` at 3241ba4).
   * - B2
     - Sign-off extracted capacitance only.
     - high
     - ``parasitics = "rc"`` under ``[library]`` of both configurations, so every cell is extracted
       with R and C; the KLU solver (``[spice] options``) keeps the benches inside the CI time.
     - Every figure in ``doc/comparator.rst``, ``doc/bridge.rst`` and ``doc/duty_cycle.rst`` is from
       an rc run, which names itself there.
   * - B3
     - The bridge's sleep was judged unloaded; loaded, the floating bridge falls and its standard-Vt
       rail pfets leak up to about 3 nA.
     - high
     - The bridge bench sleeps each DIR with its outputs open, on 10 GOhm to VSS and held at VSS, and
       ``bridge_sleep_leakage`` takes the worst. The rail pfets are ``pfet_01v8_hvt``, 2 x 7.5 um,
       with fingers clear of the kit's ff bump at 3.5 um to 6.5 um.
     - Rerun first: held at VSS, the standard-Vt bridge drew 1960.8 pA at tt. After the change it
       draws 35.9 pA, and the worst switch is 738 Ohm at ss (``signoff sim ... bridge`` at f53fa24,
       ``doc/bridge.rst``). ``tests/test_switch_pfet_width.py`` keeps the finger width off the bump.
   * - B4
     - The offset and noise benches searched only +-10 mV and +-5 mV, so a large offset stopped them.
     - high
     - Every comparator bench that needs the threshold (offset, hysteresis, regeneration, delay,
       noise) first finds it by bisection over the full scale, +-256 LSB, and ramps or places its
       levels about it. The fault ``narrow_input_device`` is aimed at the own row
       ``comparator_offset_margin``.
     - ``tests/test_threshold_search.py`` runs the decks on a behavioural stand-in with offsets just
       inside and outside the old windows, both signs, and one that never flips (which must fail).
       The fault moves the offset to +148.3 mV at tt and is caught by ``comparator_offset_margin``
       (``doc/comparator.rst``).
   * - B5
     - ``bridge_differential`` returns Vn - Vp under the name Vp - Vn.
     - medium
     - The sign is fixed: VDD (R_nd - R_po) / (R_nd + R_po).
     - ``tests/test_bridge_hand.py`` compares it with the bridge at 120 C on the kit, sign included.
       ``pytest -s`` of that test at f53fa24 printed +32.00 mV simulated against +31.58 mV by hand.
   * - B6
     - ``decision_delays`` read an output that held after an opposite input as settled at RDY.
     - medium
     - The delays are taken only of reversed decisions, checked against the expected decisions, and an
       output that does not cross fails.
     - ``tests/test_delay.py``: held outputs after a reversed input fail, the outputs crossing in
       either order give the later crossing, and ``tests/test_delay_post.py`` tests the bench's
       post script.
   * - A1
     - DONE and the memory data slide down with VDDG after the header opens, and a VDD-domain gate on
       DONE then draws up to 6.8 uA, about 11 nJ a conversion.
     - high
     - An nfet clamp on VDDG after the memory enable closes, isolation gates held by the power-gating
       latch on every VDDG-to-VDD signal, and energy integrated until VDDG is under 0.1 V.
     - The SAR's part is built: its only VDDG-to-VDD signal, the raw done, enters the VDD domain
       through the DONE gate, whose input ISO (from the power gate's sequencer) holds DONE low. The
       code bits go to the memory, whose write enable held low isolates them (``plan:cell:memory``).
       Asleep at tt, 27 C, with ISO high and VDDG at VSS the SAR draws 5.97 pA from VDD (own row
       ``sar_sleep_leakage``, ``signoff sim signoff/tsense.toml sar_leak`` at 2537f33 and 2d75bf9). The clamp
       waits for the power gate (``plan:cell:powergate``).
   * - A2
     - The temperature and carry benches, as first planned, exceed the CI time on their own.
     - high
     - Blocks drawn on their own in the temperature bench, offset by bisection, one transition of
       each major carry, a budget line for each bench.
     - The comparator's part is built: its offset comes from a bisection over the full scale and the
       fault ``narrow_input_device`` is aimed at ``comparator_offset_margin``, which costs five runs.
       The SAR's function and loop benches have no line in the plan's budget, and their cost and cut
       are in R6. The rest waits for the temperature and carry benches.
   * - A3
     - The sub-array attenuation moves with the sub-array node's parasitic, about 0.16 LSB a fF.
     - medium
     - One unsplit bridge capacitor sized from the extracted sub-array node, and a test of the
       extracted attenuation within 1% of 1/8.
     - Fixed in ``tsense/dac.py``. The bridge is two MIMs of 1.05 um (two near-unit MIMs follow the
       unit over the MIM corners, where one larger MIM would not), metal3 plate on the main top plate,
       sized from the extracted sub-array node (7.0 fF besides its units). The own row
       ``dac_attenuation`` holds the extracted attenuation within 1% of 1/8 at tt: +0.31%
       (``signoff sim signoff/tsense.toml dnl`` at bb241e2). At the MIM corners it moves to +1.32%
       and -1.12%, about 0.09 LSB on codes ending in 0111, within the dnl rows (``doc/dac.rst``).
   * - A4
     - The sampling gate is slowest cold, and the 20 ns top-plate short leaves 4.75 tau at SS, 0 C.
     - medium
     - Sampling gates sized at SS from 0 C to 120 C and at the cold crossing, and CLK low of at least
       420 ns.
     - Fixed in the sampler (``tsense/sampler.py``): each sampling gate is 4 x 7 um of nfet_01v8 and of
       pfet_01v8, and the own row ``sampler_ron`` holds it under 3 kOhm at ss from 0 C to 120 C: 1915 Ohm
       at 0 C and 557 Ohm at 120 C, 2637 Ohm at the cold crossing (``signoff sim signoff/tsense.toml
       sampler`` at 54ef9ed). The resistance peaks about 100 mV above mid-rail (8.7 kOhm at 0 C, stretch
       row ``sampler_ron_span``), which the convert bench behind ``bridge_settling`` will see. CLK low
       of at least 420 ns is for the convert bench; the reset pulse within it is 5 to 20 ns by the own
       row ``reset_pulse_ns``.
   * - C1
     - The first comparator layout took 3.0 times the schematic's energy per decision (910 fJ against
       307 fJ at tt) and left no margin to the 30 pJ row.
     - high
     - A compact, mirror-symmetric redraw with own rows on energy (550 fJ a decision at tt) and noise.
     - Waits for the comparator redraw (issue 19); not taken in this part.
   * - C2
     - The comparator benches took 55 to 69 core-minutes against their 20-minute CI line.
     - high
     - Each comparator bench made cheaper at the same accuracy until the five fit their line.
     - Still open. At 42222c3 the five took 64 core-minutes (``doc/comparator.rst``, Bench time).
       The hysteresis and delay benches now take their largest step at 50 ps and 25 ps, which moved
       their figures by at most one ramp step and 2 ps; the offset bench keeps 20 ps, where 50 ps
       moved every offset one way by up to 0.23 mV. A noise design with fewer decisions was tried and
       not kept, since the noisy 50% point sits up to 0.47 sigma off the noiseless one. The noise
       bench, half of the time, waits for the comparator redraw. The DAC's dnl bench runs 45 runs in
       1.4 core-minutes (``signoff sim`` at bb241e2, 84 s of CPU), inside its share of the 8-minute
       line.
   * - C3
     - ngspice's default gmin of 1e-12 inflates every leakage figure by about a nanoampere over the
       sensor's nodes.
     - medium
     - Leakage and standby benches run with gmin at 1e-15 or below.
     - The bridge bench and the library's tri-state bench set gmin to 1e-15, and the bridge's row reads
       13.4 pA at tt where it read 35.9 pA (``doc/bridge.rst``). ``tests/test_gmin.py`` holds the
       sleeping bridge's schematic within 2% from 1e-15 to 1e-18 (11.32 pA against 11.30 pA, 33.86 pA at
       1e-12) and both decks to the setting. The standby bench waits for the whole sensor.
   * - C4
     - Asymmetric wiring gave the comparator -6.4 to -18.5 mV of nominal offset on the R+C extraction.
     - medium
     - Mirror-symmetric gate, drain and tail paths and an own row within +-2 mV at every corner.
     - Waits for the comparator redraw.
   * - D1
     - The memory write raced its own isolation: the isolated data fell 118 ps before a 0.52 ns enable
       closed and the memory read back the old code.
     - high
     - A sequencer on VDD that opens, confirms and closes the write before it isolates, turns the header
       off and the clamp on, and only then resets the power latch.
     - Waits for the power gate and memory (``plan:cell:powergate``, ``plan:cell:memory``).
   * - D2
     - The DONE port and the memory enable cannot be one isolated signal.
     - medium
     - The DONE port is the sequencer's sleep state, the write enable a separate pulse.
     - Waits for the power gate and memory.
   * - D3
     - The conversion-time budget was mis-added (445 ns where its lines give 465 ns before wake and
       sleep entry).
     - medium
     - Budget corrected to 475 ns, with the extracted bridge-node tau at ss, 0 C held under 85 ns.
     - Waits for the convert bench.
   * - I32
     - Four document statements did not hold for the drawn blocks: SAMPLE overlaps SHORT, DONE can rise
       with CLK low, bridge figures are the schematic's, VDDG spread listed at ss only.
     - medium
     - Narrowed in ``doc/sar.rst``, ``doc/bridge.rst`` and ``signoff/pending``.
     - Text only.
