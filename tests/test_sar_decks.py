"""The SAR function decks as rendered: the conversion schedule, the saved vectors and the wake-up cases."""

import re

from tsense.benches import (SAR_CODES, SAR_HIGH, SAR_LOW, SAR_VECTORS, WAKE_CASES, WAKE_PAIRS, WAKE_VECTORS, sar_decks,
                            sar_input, sar_schedule)
from tsense.render import render
from tsense.sar import PORTS, sar

CELL = sar()
DECKS = {name: render(template, **values) for name, (template, values) in sar_decks(CELL).items()}


def test_conversions_follow_the_codes_back_to_back():
    schedule = sar_schedule()
    assert [value for _, _, value in schedule] == [sar_input(code) for code in SAR_CODES]
    assert all(rise - fall == SAR_LOW for fall, rise, _ in schedule)
    assert all(later[0] - earlier[1] == SAR_HIGH for earlier, later in zip(schedule, schedule[1:]))
    clock = DECKS["sar.sp"].split("\nVclk", 1)[1].split(")", 1)[0]
    falls = [float(moment) for moment in re.findall(r"([\d.]+)n \{vdd\} [\d.]+n 0 ", clock)]
    rises = [float(moment) for moment in re.findall(r"([\d.]+)n 0 [\d.]+n \{vdd\}", clock)]
    assert falls == [fall for fall, _, _ in schedule] and rises == [rise for _, rise, _ in schedule]


def test_the_tables_hold_the_vectors_that_the_posts_read():
    deck = DECKS["sar.sp"]
    vectors = " ".join(f"v({name})" for name in SAR_VECTORS)
    assert f".save {vectors}\n" in deck and f"wrdata sar.txt {vectors}\n" in deck
    wakeup = DECKS["sar_wakeup.sp"]
    vectors = " ".join(f"v({name})" for name in WAKE_VECTORS)
    for case in WAKE_CASES:
        assert f"wrdata wake_{case['name']}.txt {vectors}\n" in wakeup


def test_the_cell_is_instantiated_with_its_ports_in_order():
    for deck in DECKS.values():
        assert f"Xdut {' '.join(PORTS).lower()} sar\n" in deck
        assert ".option klu" in deck


def test_every_latch_node_of_the_wake_up_is_a_probe_of_the_cell():
    set_nodes = re.findall(r"^\.ic v\(xdut\.(\w+)\)", DECKS["sar_wakeup.sp"], re.MULTILINE)
    assert len(set_nodes) == 27
    probes = {name.lower() for name in CELL.probes}
    assert set(set_nodes) <= probes


def test_the_wake_up_cases_are_fixed_and_each_runs_once():
    names = [case["name"] for case in WAKE_CASES]
    assert names == [f"{level}_{state}" for level, state in WAKE_PAIRS] and len(set(names)) == len(names)
    for case in WAKE_CASES:
        assert all(0 <= case[mask] < 2 ** 9 for mask in ("dp", "dn", "t"))
        assert case["high"] >= case["sleep"]
    last = [case for case in WAKE_CASES if case["name"].endswith("_last")]
    assert all((case["dp"], case["dn"], case["t"]) == (0x100, 0x100, 0) for case in last)
    deck = DECKS["sar_wakeup.sp"]
    assert deck.count("\ntran ") == len(WAKE_CASES) and deck.count("\nreset\n") == len(WAKE_CASES)
