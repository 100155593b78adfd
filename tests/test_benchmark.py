"""The generator benchmark: reading build logs, and the list of fixtures it builds."""

from pathlib import Path

from gd8 import benchmark

LOG = """place width: OPTIMAL, objective 234, work 0.50
place span: OPTIMAL, objective 0, work 0.25
place: 1 columns, width 1.44 um, optimal
route: optimal, objective 242, 1 rounds, work 2.00
"""


def test_log_gives_width_work_and_rounds():
    assert benchmark.read_log(LOG) == (1.44, 2.75, 1)


def test_build_total_counts_failed_attempts():
    spread = LOG + "place: spread to 1.92 um\nbuild: x, work 9.50 of 120 units\n"

    assert benchmark.read_log(spread) == (1.92, 9.5, 1)


def test_log_without_a_routing_is_no_layout():
    truncated = "\n".join(LOG.splitlines()[:3])

    assert benchmark.read_log(truncated) is None
    assert benchmark.read_log("") is None


def test_log_gives_bound_and_placed_width():
    text = "place: width bound 1.44 um, 3 sites\n" + LOG + "place: spread to 1.92 um\n"

    assert benchmark.read_widths(text) == (1.44, 1.44)
    assert benchmark.read_widths(LOG) == (None, 1.44)
    assert benchmark.read_widths("place: width bound x um\n") == (None, None)


def test_every_fixture_is_built():
    root = Path(__file__).resolve().parent.parent
    folder, names = benchmark.FIXTURES
    assert sorted(names) == sorted(p.stem for p in (root / folder).glob("*.spice"))
