Library structure
=================

A primitive is a parameter class and a draw function, entered once in ``asaprim/registry.py``. The
parameter class is a frozen dataclass with ``check()``, a ``name`` that is the cell's name, and
``ports()``, the subcircuit's port order. The draw function returns a ``Cell``. ``registry.draw(params)``
checks the parameters, draws the cell and refuses a cell whose name or ports differ from what its
parameters give. A bad parameter stops the build before anything is written, with a message that
begins with the parameter and its value and names the rule (for example
``w (nfet_01v8 width) = 0.4: under the kit's minimum 0.42 um (smallest model bin)``). The shared
checks are in ``asaprim/checks.py``.

.. list-table:: Primitives
   :header-rows: 1

   * - Kind
     - Parameters
     - Draw
     - Ports
   * - stack
     - ``MosStackParams``
     - ``mos_stack``
     - D, G (G1 ... for a series stack), S, B
   * - pair
     - ``PairParams``
     - ``cc_pair``
     - DA, DB, GA, GB, S, B
   * - ring
     - ``RingSampleParams``
     - ``ring_sample``
     - D, G, S and the ring's net
   * - tristate
     - ``TristateParams``
     - ``tristate_switch``
     - IN, EN or ENB, OUT, VDD, VSS
   * - resarray
     - ``ResistorArrayParams``
     - ``resistor_array``
     - R1A, R1B, ... and B
   * - caparray
     - ``CapArrayParams``
     - ``capacitor_array``
     - the groups other than the shield (B0H, B0L, ...), then T and the shield net
   * - logic
     - ``LogicParams``
     - ``logic_block``
     - the nets it names, each supply on its rail

Adding a primitive takes a module with the two, one line in the registry and its points in
``asaprim/sweep.py``. ``signoff/primitives.toml`` lists the sweep's cells by name, and
``tests/test_magic.py`` holds the list to the sweep.

Cells, ports and instances
--------------------------

A ``Cell`` holds its ports as ``Port`` objects (net, layer, labelled box), its devices, its layout and,
for an assembly, its instances. ``Cell.add(child, name, nets, dx, dy)`` places a child's layout flat
and records an instance whose net map must name every port of the child. The netlist of an assembly is
hierarchical: the children's subcircuits, then its own with one X line an instance. Signoff flattens
it for LVS and names a net inside an instance ``INSTANCE_NET`` in the extracted netlist.

A bench reads only ports and the nets that a cell exports in ``Cell.probes``. The tri-state switch
exports its gate nodes PG and NG, and the bridge exports RA, RB and the gate nodes of both rail
drivers (PGA, NGA, PGB, NGB). The bridge deck takes these names from the built cell, so a net renamed
inside the switch fails the build instead of a bench.

Floorplan and routing
---------------------

``asaprim/floorplan.py`` holds what the assemblies share. Every rule comes from ``asaprim/tech.py``.

* ``stack`` places rows bottom to top, ``ROW_GAP`` apart, with ``well_gap()`` more before a row
  inside an nwell ring. ``well_gap()`` is the ring's clearance and width, the nwell past the ring
  (diff/tap.10) and the nwell to n diffusion (diff/tap.9).
* ``Trunks`` joins metal1 buses to metal2 trunks through a via on each bus's centre line, extending
  the bus to its trunk from either side.
* ``ring_around`` draws a tap ring around a box, and ``run_out`` runs a supply bus onto it.
* ``Channel`` and ``drop`` join ports of separate blocks on metal3 tracks, refusing a metal2 drop
  that passes another net's via.
* ``snap`` rounds a length down to the 5 nm grid.

The comparator, the tri-state switch and the bridge are drawn on these. Their geometry is the same
as before the restructuring. Every Magic script of both configurations paints the same boxes and
labels, compared box by box between builds of ef81bcd and 53b3a8f, and only the bridge's netlist
changed, from flat to hierarchical, with the same 58 devices. ``signoff run`` of both configurations at
ef81bcd and in ``.ci/run`` at 53b3a8f gave the same figures (68 of the primitives and 56 of the
sensor, among them the wiring capacitance of both sensor cells), so no figure moved.

Note that a source or drain region between two series gates (a row net of ``None``) is still contacted,
with a metal1 strap that reaches towards an under-diffusion bus that is not drawn. It only loads the
inner node of the stack. It was kept so that this step changes no geometry.

Unit-capacitor array
--------------------

``capacitor_array`` draws a grid of unit MIMs of ``cap_mim_m3_1``. ``CapArrayParams.columns`` gives
each column's units from bottom to top by the net of their bottom plate, and ``groups`` gives each net
with its unit count. Every top plate is on T.

* The bottom plates are metal3 strips, one for each run of one net in a column, over a shield box on
  metal2 or metal1 that covers the array. Two plates of a strip are joined by an 800 nm neck, which
  keeps the coupling of the metal4 rows to a strip the same per unit for long and short strips
  (``doc/dac.rst``). An empty slot is drawn as shield-net metal3 without a MIM.
* The tiles have one pitch both ways, the plate plus a 1.2 um gap. The plate is the unit with
  0.14 um of metal3 on each side (capm.3), so every MIM is 1.34 um from the next strip, as capm.11
  needs. Because the pitch does not depend on the nets, every unit sees the same surroundings. For
  1 um units the pitch is 2.48 um.
* The strips of a group leave by the top or the bottom edge, all of them by the same one. Each runs
  out on metal3 past the shield to the group's metal2 track in a channel at that edge, and the port
  is labelled on the track.
* A strip on the shield net is tied to the shield in place, with a via in every gap between its
  units and, at an edge it reaches, its dummy rows. A single shield unit between other groups has no
  gap for its via and is refused, as is one at an edge with no dummy row.
* The dummy rows are drawn at both ends of every column, on the strips that reach that edge. The top
  plate of each dummy runs outwards on a metal4 stub to a via3 on its own strip, so the dummy is
  shorted and is not in the netlist.
* The top plate of each active unit goes through the MIM contact to a metal4 row over its row of
  units, and the rows are joined by a metal4 spine at each side. T is labelled on the left spine.
* A p+ tap ring on the shield net surrounds the array and its channels. The shield runs out over the
  left and right sides of the ring, with vias down to the ring's metal1 when the shield is on metal2.

The netlist has one ``cap_mim_m3_1`` line a unit, top plate first, with the unit as W and L and no
``m=``.

We place split-half bits with ``split_columns``. Its bits run from the centre out, each as its name,
its units a half and its columns. The first bit takes the centre column, and each other bit an even
number of columns in mirrored pairs. In each of a bit's columns the upper half (H) is placed from the
top edge and the lower half (L) from the bottom edge, and the shield net fills the rest. Empty slots
may take the place of shield units in the middle rows of the outer shield columns, in mirrored pairs.
``split_groups`` gives the groups of such a placement, upper halves first and the shield last. The
two halves of a bit then have equal counts, and their centroids lie on the array's vertical centre
line and mirror each other about its horizontal one.

Gate row
--------

``LogicParams`` is a row of static CMOS gates in one or more supply domains, drawn left to right. A
``Gate`` is an inverter (with parallel fingers), a NAND or NOR of two to four inputs, an AOI21
(NOT(A.B + C)) or an nfet load on VSS, each with its own nfet and pfet widths and one length for both.
A domain has its supply and its pfet device, so an always-on part can take high-Vt pfets.

Each gate is drawn as a standard cell. Its nfets and pfets are column-aligned and share one poly strip
an input, with the poly contact between the two diffusions. Every source and drain region is 0.6 um
long, so its li strap keeps li.3 to the poly contacts beside it. Rail regions reach the tap strips on
li, and the output's regions reach its pin on li, joined on metal1 where the nfet and pfet outputs lie
in different columns. A p+ tap strip runs under the VSS rail and an n+ tap strip under each supply
rail, contacted every 2 um. Each domain has its own nwell, 2.4 um of diffusion gap from the next.

Input pins sit on the poly contacts and output pins 0.46 um above them. Every net with two or more pins,
and every port, has a metal3 line over the row, reached from each pin by a metal2 drop and via2. Lines
are packed by their spans, the longest lowest, and two nets share a height where their spans keep a
line pitch apart. Ports are labelled on their lines, the supplies on their rails.

Every rail carries a metal4 strap 1.6 um wide along its whole length, reaching in over the row, and a
via stack from the rail to the strap at least every 3 um where no drop crosses the rail. The metal1 rail
alone is about 90 Ohm end to end by hand at 0.125 Ohm a square over the SAR's 336 um, and a large driver at one end of the row then
moves the supply of the gates beside it by millivolts. The strap (about 10 Ohm, by hand from the sheet resistances) cuts the run along the row
about nine times. A row with no room for a stack on a rail is refused.

Against the rows of the MOS-stack primitive, which give every net a metal1 bus across the row and a
metal2 trunk over the block, this keeps a local net at a few fF (``doc/sar.rst``). The two sweep points
are a set-reset latch with its select and a row of two supplies with every kind of gate.

The library and its user
------------------------

``asaprim`` imports nothing from ``tsense``. The sensor keeps its sizes in ``tsense/sizing.py``, its
templates in ``tsense/templates`` and ``benches/``, and its build entry in ``tsense/build.py``. Each
size of a primitive that the sensor uses is also a point of the library's sweep, which
``tests/test_sizing.py`` holds, so the primitive sign-off covers it.
