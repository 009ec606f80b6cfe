import re
from pathlib import Path

from akarel.edge_steps import WINDOWS_NS, breakpoints, deck, ramp_deck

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


def spice_ns(text, gap_ns=200):
    """A pulse field of the bench clocks in ns: a number with its unit, or a
    braced sum of such numbers and gap terms."""
    scale = {"u": 1000, "n": 1}
    expression = re.sub(r"(\d+(?:\.\d+)?)([un])", lambda m: f"({m.group(1)} * {scale[m.group(2)]})",
                        text.strip("{}"))
    return eval(expression, {"__builtins__": {}}, {"gap": gap_ns})


def test_bench_clocks_have_the_period_and_edges_the_windows_assume():
    # every pulse source of the chopping clocks repeats with the windows'
    # period, and each of its two edges falls inside a window of that period
    sources = 0
    for deck_name in ("clock.inc", "clock_stop.sp"):
        text = (ROOT / "bench" / deck_name).read_text()
        for fields in re.findall(r"^v\w+ \w+ 0 pulse\((.*)\)$", text, re.M):
            delay, rise, _, width, period = (spice_ns(f) for f in re.findall(r"{[^}]*}|\S+", fields)[2:])
            assert period == 50_000
            for edge in (delay, delay + rise + width):
                assert any(start <= edge % period <= end for start, end in WINDOWS_NS)
            sources += 1
    assert sources == 4


def test_committed_ramp_include_is_the_generator_output():
    assert (ROOT / "bench" / "ramp_steps.inc").read_text() == ramp_deck()


def test_ramp_is_stepped_every_10_ns_through_the_supply_ramp():
    # bench/full_scale.sp ramps the supply from 0 to vdd in 1 us
    assert re.search(r"^vsup sup 0 pwl\(0 0 1u \{vdd\}\)$", (ROOT / "bench" / "full_scale.sp").read_text(), re.M)
    times = [int(t) for t in re.findall(r"(\d+)n 0", ramp_deck())]
    assert times == list(range(0, 1001, 10))
