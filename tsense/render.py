"""The sensor's templates: its cell netlists in tsense/templates and its bench decks in benches/."""

from pathlib import Path

from asaprim.render import Renderer

ROOT = Path(__file__).resolve().parent.parent

render = Renderer([ROOT / "tsense" / "templates", ROOT / "benches"]).render
