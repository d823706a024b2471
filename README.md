# asaprim

asaprim is a Python library of SKY130 layout primitives. Each primitive is one parameter object that
renders its SPICE netlist (Jinja2 templates) and its layout (Magic Tcl, which Magic in batch turns into
a GDS), so the two views cannot drift apart. Benches run in batch ngspice on the kit's
`libs.tech/combined/sky130.lib.spice`.

The first user of the library is a duty-cycled resistive-bridge temperature sensor with a 9-bit
asynchronous SAR ADC at 1.8 V, built only from these primitives. Its first blocks, the StrongARM
comparator, the resistive bridge with its rail drivers, the differential unit-capacitor DAC, the SAR
logic in a row of static CMOS gates and the sampling switches, are drawn and signed off in `signoff run`,
the rows they do not meet yet listed. The power gate, the memory and the assemblies follow, so the
sensor's configuration still ends `SIGNOFF OPEN`.

| Path | Contents |
|---|---|
| `asaprim/` | technology rules, Magic Tcl writer, cells and ports, the primitive registry and sweep, floorplan and routing, netlist and library bench templates, ngspice runner, own measurements, hand analysis |
| `tsense/` | the sensor's sizing, cells, templates, bench settings and build entry; it uses asaprim, and asaprim never imports it |
| `benches/` | the sensor's bench templates and the scripts that signoff runs after them |
| `signoff/` | `tsense.toml`, `primitives.toml`, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases` for own inputs, `tests/fixtures` for files from elsewhere, `tests/faults` for fault patches |
| `doc/` | the library note, block notes, studies, the design review table |

## Set-up and use

The machine must have Magic, Netgen, ngspice, KLayout, the SKY130 kit under `$PDK_ROOT` and the
`signoff` command. Python packages are installed into `.venv` from PyPI by the Makefile. No Debian
package is needed beyond what the machine has.

Build every netlist, bench and layout, and sign off both configurations:

    make signoff

Run the tests:

    make test

`make` alone builds without signing off: `python -m asaprim.build` writes the library's sweep and its
benches, and `python -m tsense.build` the sensor's cells and benches, both into `build/`. Magic runs one process a core for the layouts; set `JOBS=N`
to change that. `make check-layout` runs the layout check (`asaprim.layout_check`, KLayout's
Python module from PyPI): the guard ring on the comparator's GDS and the shield under the DAC's bottom
plates. `.ci/run` does all of these and prints the open
items.

Three studies run outside CI: the comparator's duty cycle (`python -m tsense.duty_cycle --help`, and
`doc/duty_cycle.rst` for the commands; its plot needs matplotlib, from `pip install -e '.[plot]'`),
the DAC's capacitances and weights by hand from its extraction (`python -m tsense.dac_report`,
`doc/dac.rst`), and the bridge with the documented xhigh_po coefficients (`python -m tsense.xhigh_po_study --out DIR`,
`doc/bridge.rst`).

## Sign-off

Sign-off is the `signoff` command (`signoff help`), which this project needs and does not provide.
It reads `signoff/tsense.toml` and `signoff/primitives.toml` and judges DRC (Magic and KLayout), LVS,
extraction and every specification row over the corners. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which holds every row, cell and fault of the specification not met or not built yet.
