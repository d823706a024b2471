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

The library and its user
------------------------

``asaprim`` imports nothing from ``tsense``. The sensor keeps its sizes in ``tsense/sizing.py``, its
templates in ``tsense/templates`` and ``benches/``, and its build entry in ``tsense/build.py``. Each
size of a primitive that the sensor uses is also a point of the library's sweep, which
``tests/test_sizing.py`` holds, so the primitive sign-off covers it.
