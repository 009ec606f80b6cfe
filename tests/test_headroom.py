import pytest

from akarel import post
from akarel.measure import MeasurementError, device_table

# a cascode, a sink, a CH4 switch in triode and an enable pull-off
NETLIST = """\
.subckt akarel_output_stage vdd vss en foldp foldn outp outn q qb icas iab vcmfb
xmcnp bp icas csp vss sg13_hv_nmos w=112u l=4u ng=8
xmskl sl nsink vss vss sg13_hv_nmos w=126u l=4u ng=21
xch4s sl q csp vss sg13_hv_nmos w=6u l=0.45u
xmenp bp enb vss vss sg13_hv_nmos w=1u l=0.45u
.ends
"""


def show(columns):
    """ngspice's show output for (name, vds, vdss) columns, in blocks of two."""
    blocks = [" PSP103VA: A simulator independent device loaded with OSDI"]
    for start in range(0, len(columns), 2):
        block = columns[start:start + 2]
        blocks.append("     device " + " ".join(f"{name:>21s}" for name, _, _ in block))
        blocks.append("      model " + " ".join(f"{'xdut:sg13g2':>21s}" for _ in block))
        for label, value in (("vds", lambda c: c[1]), ("vdss", lambda c: c[2]),
                             ("vsat", lambda c: c[1] - c[2])):
            blocks.append(f"{label:>11s} " + " ".join(f"{value(c):21.6g}" for c in block))
        blocks.append("")
    return "\n".join(blocks) + "\n"


def write(run_dir, columns, netlist=NETLIST):
    (run_dir / "cells.spice").write_text(netlist)
    (run_dir / "headroom_devices.txt").write_text(show(columns))


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_over_the_judged_devices(run_dir, order):
    columns = [("n.xdut.xout.xmcnp.nsg", 0.30, 0.16), ("n.xdut.xout.xmskl.nsg", 0.25, 0.13),
               ("n.xdut.xout.xch4s.nsg", 0.005, 1.5), ("n.xdut.xout.xmenp.nsg", 0.6, 0.13),
               ("n.xdut.xin.xm7.nsg13_", 0.01, 0.3)][::order]
    write(run_dir, columns)
    figures = post.headroom()
    assert figures["margin_mv"] == pytest.approx(120.0)
    assert figures["devices"] == 2


def test_a_cascode_in_triode_gives_a_negative_margin(run_dir):
    write(run_dir, [("n.xdut.xout.xmcnp.nsg", 0.13, 0.21), ("n.xdut.xout.xmskl.nsg", 0.45, 0.21),
                    ("n.xdut.xout.xch4s.nsg", 0.005, 1.5), ("n.xdut.xout.xmenp.nsg", 0.6, 0.13)])
    assert post.headroom()["margin_mv"] == pytest.approx(-80.0)


def test_a_device_without_an_operating_point_fails(run_dir):
    write(run_dir, [("n.xdut.xout.xmcnp.nsg", 0.30, 0.16), ("n.xdut.xout.xch4s.nsg", 0.005, 1.5),
                    ("n.xdut.xout.xmenp.nsg", 0.6, 0.13)])
    with pytest.raises(MeasurementError, match="xmskl"):
        post.headroom()


def test_missing_record_fails(run_dir):
    (run_dir / "cells.spice").write_text(NETLIST)
    with pytest.raises(MeasurementError, match="missing"):
        post.headroom()


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "show.txt"
    path.write_text(show([("n.xdut.xout.xmcnp.nsg", 0.3, 0.16)]).replace(" 0.3\n", " 0.3x\n"))
    with pytest.raises(MeasurementError):
        device_table(path, "n.xdut.xout.")


def test_name_cut_before_its_model_fails(tmp_path):
    path = tmp_path / "show.txt"
    path.write_text(show([("n.xdut.xout.xmcascode", 0.3, 0.16)]))
    with pytest.raises(MeasurementError, match="cut"):
        device_table(path, "n.xdut.xout.")


def test_drawn_dummy_is_not_judged(run_dir):
    # a dummy with its drain on its source sits at vds = 0 by design
    netlist = NETLIST.replace(".ends", "XM9 vss vss vss vss sg13_hv_nmos w=7u l=4u ng=2\n.ends")
    write(run_dir, [("n.xdut.xout.xmcnp.nsg", 0.30, 0.16), ("n.xdut.xout.xmskl.nsg", 0.25, 0.13),
                    ("n.xdut.xout.xch4s.nsg", 0.005, 1.5), ("n.xdut.xout.xmenp.nsg", 0.6, 0.13),
                    ("n.xdut.xout.xm9.nsg13", 0.0, 0.13)], netlist)
    figures = post.headroom()
    assert figures["margin_mv"] == pytest.approx(120.0)
    assert figures["devices"] == 2
