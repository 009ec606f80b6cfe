import re
from pathlib import Path

from akarel.edge_steps import WINDOWS_NS, breakpoints, deck

ROOT = Path(__file__).resolve().parents[1]


def test_committed_include_is_the_generator_output():
    assert (ROOT / "bench" / "edge_steps.inc").read_text() == deck()


def test_every_clock_edge_lies_inside_a_window():
    # bench/clock.inc: edges at 25 us and 50 us, each +-gap/2, with gap 200 ns;
    # the window of the 50 us group runs on into the next period from 0
    assert re.search(r"^\.param gap=200n$", (ROOT / "bench" / "clock.inc").read_text(), re.M)
    groups = {25_000: (24_800, 25_800), 50_000: (WINDOWS_NS[-1][0], 50_000 + WINDOWS_NS[0][1])}
    assert groups[25_000] in WINDOWS_NS and WINDOWS_NS[0][0] == 0
    for gap in (20, 200, 400):
        for centre, (start, end) in groups.items():
            # fine steps from the first edge to 300 ns after the last
            assert start <= centre - gap // 2 and centre + gap // 2 + 300 <= end


def test_steps_are_20_ns_inside_the_windows_only():
    times = breakpoints()
    assert times == sorted(times) and times[0] == 0 and times[-1] == 50_000
    steps = [b - a for a, b in zip(times, times[1:])]
    assert sorted(set(steps)) == [20, 24_020]
    assert steps.count(24_020) == 2
