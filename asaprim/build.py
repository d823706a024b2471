"""Write every cell's netlist and Magic Tcl, then run Magic on them in parallel."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .magic import run_magic


def write_cells(cells, build):
    build = Path(build)
    for folder in ("spice", "tcl", "mag", "gds"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    scripts = []
    for cell in cells:
        (build / "spice" / f"{cell.name}.spice").write_text(cell.netlist())
        script = build / "tcl" / f"{cell.name}.tcl"
        text = cell.layout.tcl(gds=str((build / "gds" / f"{cell.name}.gds").resolve()))
        if not script.exists() or script.read_text() != text or not (build / "gds" / f"{cell.name}.gds").exists():
            script.write_text(text)
            scripts.append(script)
    return scripts


def _magic_job(args):
    script, folder = args
    run_magic(script, folder, log_path=Path(folder) / (Path(script).stem + ".log"))
    return script


def run_scripts(scripts, build, jobs=None):
    jobs = jobs or os.cpu_count() or 1
    folder = str((Path(build) / "mag").resolve())
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for script in pool.map(_magic_job, [(str(s), folder) for s in scripts]):
            print(f"magic: {Path(script).stem}")


def all_cells():
    from .sweep import primitive_cells
    from tsense.cells import sensor_cells
    return primitive_cells() + sensor_cells()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--netlists-only", action="store_true")
    args = parser.parse_args(argv)
    cells = all_cells()
    scripts = write_cells(cells, args.build)
    from tsense.benches import write_benches
    benches = write_benches(Path(args.build) / "benches")
    print(f"benches: {' '.join(benches)}")
    if not args.netlists_only:
        run_scripts(scripts, args.build, args.jobs)
    print(f"{len(cells)} cells written, {len(scripts)} layouts redrawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
