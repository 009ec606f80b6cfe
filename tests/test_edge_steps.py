import re
from pathlib import Path

from akarel.edge_steps import WINDOWS_NS, breakpoints, deck, stop_breakpoints, stop_deck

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
    text = (ROOT / "bench" / "clock.inc").read_text()
    for fields in re.findall(r"^v\w+ \w+ 0 pulse\((.*)\)$", text, re.M):
        delay, rise, _, width, period = (spice_ns(f) for f in re.findall(r"{[^}]*}|\S+", fields)[2:])
        assert period == 50_000
        for edge in (delay, delay + rise + width):
            assert any(start <= edge % period <= end for start, end in WINDOWS_NS)
        sources += 1
    assert sources == 2


def clock_stop_edges():
    """Start times (ns) of every change of the clock-stop deck's two pwl clock pins."""
    text = (ROOT / "bench" / "clock_stop.sp").read_text()
    edges = {}
    for name in ("vck1", "vck2"):
        body = re.search(rf"^{name} \w+ 0 pwl\(\n((?:\+ .*\n)+)", text, re.M).group(1)
        tokens = " ".join(line.lstrip("+ ").rstrip(")") for line in body.splitlines()).split()
        points = [(spice_ns(t), v) for t, v in zip(tokens[0::2], tokens[1::2])]
        edges[name] = [a[0] for a, b in zip(points, points[1:]) if a[1] != b[1]]
    return edges


def test_committed_clock_stop_include_is_the_generator_output():
    assert (ROOT / "bench" / "clock_stop_steps.inc").read_text() == stop_deck()


def test_clock_stop_steps_cover_the_running_clock_only():
    # bench/clock_stop.sp runs its clock to 200 us and again from 1.2 ms to the
    # end of its record; the windows repeat the every-period ones there only
    text = (ROOT / "bench" / "clock_stop.sp").read_text()
    assert re.search(r"^tran 250n 1\.502m uic$", text, re.M)
    for edges in clock_stop_edges().values():
        assert edges and not [t for t in edges if 200_000 <= t < 1_200_000]
        assert [t for t in edges if t >= 1_200_000]
        for edge in edges:
            assert any(start <= edge % 50_000 <= end for start, end in WINDOWS_NS)
    times = stop_breakpoints()
    assert times == sorted(times)
    assert [t for t in times if t < 200_000] == [p * 50_000 + t for p in range(4) for t in breakpoints()[:-1]]
    assert not [t for t in times if 200_000 <= t < 1_200_000]
    assert [t - 1_200_000 for t in times if 1_200_000 <= t < 1_250_000] == breakpoints()[:-1]
    assert max(times) > 1_502_000
