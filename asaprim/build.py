"""Write every cell's netlist and Magic Tcl, then run Magic on them in parallel. Run as a module, it builds
the library's sweep and its benches; a user of the library calls build() with its own cells and decks."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .benches import bench_decks, write_decks
from .magic import run_magic
from .sweep import primitive_cells


def write_cells(cells, build):
    build = Path(build)
    for folder in ("spice", "tcl", "mag", "gds"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    scripts = []
    for cell in cells:
        (build / "spice" / f"{cell.name}.spice").write_text(cell.netlist())
        script = build / "tcl" / f"{cell.name}.tcl"
        gds = build / "gds" / f"{cell.name}.gds"
        text = cell.layout.tcl(gds=str(gds.resolve()))
        if not script.exists() or script.read_text() != text or not gds.exists():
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


def arguments(argv, about):
    parser = argparse.ArgumentParser(description=about)
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--netlists-only", action="store_true")
    return parser.parse_args(argv)


def build(cells, write_benches, args):
    """Write the cells and the bench decks under args.build, and draw the layouts that changed."""
    scripts = write_cells(cells, args.build)
    benches = write_benches(Path(args.build) / "benches")
    print(f"benches: {' '.join(benches)}")
    if not args.netlists_only:
        run_scripts(scripts, args.build, args.jobs)
    print(f"{len(cells)} cells written, {len(scripts)} layouts redrawn")
    return 0


def main(argv=None):
    args = arguments(argv, "Build the primitive sweep of signoff/primitives.toml and its benches.")
    return build(primitive_cells(), lambda folder: write_decks(folder, bench_decks()), args)


if __name__ == "__main__":
    sys.exit(main())
