import numpy as np
import pytest


def write_record(path, scale_name, scale, vectors):
    """Write vectors as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def chopper_clock(time, period=50e-6, gap=200e-9, swapped=False):
    """ck1 and ck2 of the bench: ck1 high from the start, gaps centred on the phase boundaries."""
    phase = np.mod(time, period)
    ck1 = np.where(((phase >= gap / 2) & (phase < period / 2 - gap / 2)) | (time < gap / 2), 3.3, 0.0)
    ck2 = np.where((phase >= period / 2 + gap / 2) & (phase < period - gap / 2), 3.3, 0.0)
    return (ck2, ck1) if swapped else (ck1, ck2)


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path
