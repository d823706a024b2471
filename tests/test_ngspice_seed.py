"""The runner's fixed seed: a Gaussian trrandom source repeats with the same seed and moves with another."""

from asaprim import ngspice

DECK = """seed test
I1 0 a dc 0 trrandom(2 20p 0 1u 0)
R1 a 0 1k
.tran 20p 400p 0 20p
.control
run
let level = v(a)[15]
print level
.endc
"""


def level(folder, seed):
    return ngspice.values(ngspice.run(DECK, folder, seed=seed))["level"]


def test_same_seed_repeats_and_another_moves(tmp_path):
    first, again, other = level(tmp_path / "a", 3), level(tmp_path / "b", 3), level(tmp_path / "c", 4)
    assert first == again
    assert first != other
    assert 0 < abs(first) < 5e-3
