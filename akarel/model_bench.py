"""Model bench: simulate the blocks at this corner, fit the model, and compare
its noise with the whole amplifier's.

Usage: python3 -m akarel.model_bench   (run by signoff, once a corner)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from akarel import model, post
from akarel.measure import MeasurementError, read_table, spice_number, subcircuit_devices

ROOT = Path(__file__).resolve().parent.parent
NOISE_FREQUENCY = 20e3
MODEL_CODE = 0b0010
DECK_SECONDS = 300

# where the input stage's deck holds the folding nodes, under vdd
FOLD_DROP = 0.4

# the output stage's sinks and their switches, which CH4 chops

# the kit's threshold mismatch, sigma(Vth) sqrt(WL) (V m)
MISMATCH = {"sg13_hv_nmos": 7e-3 * 1e-6, "sg13_hv_pmos": 4.5e-3 * 1e-6}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


# netlist

def input_stage_role(device):
    """Role of an input-stage device, from the nets it connects."""
    gate, ends = device["gate"], {device["drain"], device["source"]}
    if ends == {device["gate"]} or len({device["drain"], device["gate"], device["source"]}) == 1:
        return "dummy"
    if gate in ("g1p", "g1n"):
        return "Gm1 pair"
    if gate in ("g2p", "g2n"):
        return "Gm2 pair"
    if gate in ("dl", "dr"):
        return "recycling mirrors"
    if gate == "itail":
        return "tails"
    if gate in ("p1", "p1b", "p2", "p2b"):
        return "CH1" if ends & {"inp", "inn"} else "CH2"
    if gate in ("q", "qb"):
        return "CH3"
    raise MeasurementError(f"input stage device {device['name']} has no known role (gate {gate})")


# records

def read_raw(path):
    """Real vectors of an ASCII ngspice raw file; names may hold spaces."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise MeasurementError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError:
                raise MeasurementError(f"{path}: not a number in {line!r}") from None
    if len(numbers) != count * points:
        raise MeasurementError(f"{path}: {len(numbers)} values, {count * points} expected")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def device_noise(raw, prefix):
    """Output noise power of each device under prefix (V^2/Hz at the noise output)."""
    found = {}
    for name, values in raw.items():
        match = re.fullmatch(r"onoise_[a-z]\.(.+)\.n(sg13_hv_[np]mos)", name)
        if match and match.group(1).startswith(prefix):
            found[match.group(1)[len(prefix):]] = values ** 2
    if not found:
        raise MeasurementError(f"no device noise under {prefix} in the noise record")
    return found


def fit_noise(frequency, power):
    """white + flicker/f by least squares on the relative error."""
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


# decks

def run_deck(deck, parameters=None, probes=()):
    """Run a deck of bench/model (or bench/) in $SIGNOFF_DIR through the corner's header and cells."""
    folder = Path(environment("SIGNOFF_DIR"))
    text = (ROOT / deck).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    if probes:
        body = body.replace(".endc", "\n".join(probes) + "\n.endc")
    name = Path(deck).stem
    run = folder / f"{name}.sp"
    run.write_text("\n".join(lines) + "\n" + body)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        try:
            # ngspice reads $ROOT from the environment in the includes of includes
            result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=DECK_SECONDS,
                                    env={**os.environ, "ROOT": str(ROOT)})
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{run.name} did not end within {DECK_SECONDS} s") from None
    errors = [line for line in log.read_text().splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"{run.name} failed: {errors[0] if errors else f'exit {result.returncode}'}")
    return folder


def input_stage_blocks(devices):
    """Gm, transfer, noise and supply coupling of the input stage with its bias."""
    roles = {device["name"]: input_stage_role(device) for device in devices}
    probes = [f"print @n.xdut.{name}.n{device['model']}[gm]" for device in devices
              for name in [device["name"]] if roles[name] in ("Gm1 pair", "Gm2 pair", "recycling mirrors")]
    folder = run_deck("bench/model/input_stage.sp", {"fold_drop": FOLD_DROP}, probes=probes)

    operating = read_table(folder / "input_op.txt", ["ifold"])
    ac = read_table(folder / "input_ac.txt", ["first", "second", "ripple", "conductance"])
    low = 0
    sweep1 = read_table(folder / "input_dc1.txt", ["i1"])
    sweep2 = read_table(folder / "input_dc2.txt", ["i2"])
    if not np.array_equal(sweep1["scale"], sweep2["scale"]):
        raise MeasurementError("the two transfer sweeps differ in their inputs")

    # Gm2 is wired to subtract at the folding nodes, so its currents carry the other sign.
    gm1, gm2 = ac["first"][low], -ac["second"][low]
    raw = read_raw(folder / "input_noise.raw")
    power = device_noise(raw, "xdut.")
    noise_frequency = raw["frequency"]
    groups = {}
    for name, values in power.items():
        role = roles.get(name)
        if role is None:
            raise MeasurementError(f"noise of {name}, which the netlist does not list")
        groups[role] = groups.get(role, 0) + values
    bias = device_noise(raw, "xbias.")
    groups["bias"] = sum(bias.values())
    groups.pop("dummy", None)

    log = (folder / "input_stage.log").read_text()
    gm = {}
    for match in re.finditer(r"@n\.xdut\.(\S+)\.n\S+\[gm\]\s*=\s*(\S+)", log):
        gm[match.group(1)] = float(match.group(2))
    return {
        # i(vfp) flows into the stage, so the current that it delivers is the negative
        "fold_current": -float(operating["ifold"][0]) / 2,
        "gm1": float(gm1.real), "gm2": float(gm2.real),
        "supply_frequency": ac["scale"], "sweep_gm1": ac["first"], "sweep_gm2": -ac["second"],
        "supply": ac["ripple"],
        "fold_conductance": abs(ac["conductance"][low]),
        "transfer_input": sweep1["scale"], "transfer_gm1": sweep1["i1"], "transfer_gm2": -sweep2["i2"],
        "noise_frequency": noise_frequency, "noise": groups,
        "raw_offset_sigma": raw_offset_sigma(devices, roles, gm, float(gm1.real)),
    }


def raw_offset_sigma(devices, roles, gm, gm1):
    """Input-referred sigma of the transconductors' offset before chopping.

    A threshold error dV on a device moves the current that reaches a folding
    node by gm_eff dV: a pair half that feeds a mirror diode reaches it
    multiplied by the mirror ratio K, and a diode's error moves its output
    device's current, K times its own gm. Half of that is the differential
    current, which Gm1 refers to the input.
    """
    by_name = {device["name"]: device for device in devices}
    diodes = [d for d in devices if roles[d["name"]] == "recycling mirrors" and d["drain"] == d["gate"]]
    outputs = [d for d in devices if roles[d["name"]] == "recycling mirrors" and d["drain"] != d["gate"]]
    if not diodes or not outputs:
        raise MeasurementError("no recycling mirror diodes or outputs found")
    ratio = {d["gate"]: sum(o["w"] for o in outputs if o["gate"] == d["gate"]) / d["w"] for d in diodes}
    total = 0.0
    for name, device in by_name.items():
        role = roles[name]
        if role not in ("Gm1 pair", "Gm2 pair", "recycling mirrors"):
            continue
        if name not in gm:
            raise MeasurementError(f"no gm printed for {name}")
        effective = gm[name]
        if role != "recycling mirrors" and device["drain"] in ratio:
            effective *= ratio[device["drain"]]
        elif role == "recycling mirrors" and device["drain"] == device["gate"]:
            effective *= ratio[device["gate"]]
        sigma = MISMATCH[device["model"]] / math.sqrt(device["w"] * device["l"])
        total += (effective * sigma / 2 / gm1) ** 2
    return math.sqrt(total)


def output_stage_chopped(device):
    """CH4 and the sinks below it, whose noise and mismatch CH4 modulates.

    An extracted netlist may write a device source first, so both ends are
    looked at.
    """
    ends = {device["drain"], device["source"]}
    if len(ends) == 1:
        return False
    return device["gate"] in ("q", "qb") or bool(ends & {"sl", "sr"})


def output_stage_blocks(front, code):
    devices = subcircuit_devices(environment("SIGNOFF_NETLIST"), "akarel_output_stage")
    chopped = {device["name"] for device in devices if output_stage_chopped(device)}

    # The sinks on one side turn the NMOS cascodes' mismatch into an unchopped current.
    sinks = [device for device in devices if {device["drain"], device["source"]} == {"sl", "vss"}]
    if not sinks:
        raise MeasurementError("no sink devices on sl in the output stage")
    probes = [f"print @n.xout.{device['name']}.n{device['model']}[gds]" for device in sinks]
    folder = run_deck("bench/model/output_stage.sp", {
        "ifold": front["fold_current"], "gfold": front["fold_conductance"], "fold_drop": FOLD_DROP,
        "g0": code & 1, "g1": code >> 1 & 1, "g2": code >> 2 & 1, "g3": code >> 3 & 1,
    }, probes=probes)
    operating = read_table(folder / "output_op.txt", ["vout", "vcm", "vfold"])
    log = (folder / "output_stage.log").read_text()
    conductance = {match.group(1): float(match.group(2)) for match in
                   re.finditer(r"@n\.xout\.(\S+)\.n\S+\[gds\]\s*=\s*(\S+)", log)}
    missing = {device["name"] for device in sinks} - set(conductance)
    if missing:
        raise MeasurementError(f"no gds printed for {', '.join(sorted(missing))}")
    hold = read_table(folder / "output_hold.txt", ["vout", "hold"])
    steps = np.diff(hold["vout"])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("the output stage does not follow the servo over the whole sweep")
    order = np.argsort(hold["vout"])
    ac = read_table(folder / "output_ac.txt", ["transimpedance", "supply"])
    raw = read_raw(folder / "output_noise.raw")
    frequency = raw["frequency"]
    zt = np.interp(np.log(frequency), np.log(ac["scale"]), np.abs(ac["transimpedance"]))
    groups = {"output stage": 0, "output sinks": 0}
    for name, power in device_noise(raw, "xout.").items():
        groups["output sinks" if name in chopped else "output stage"] += power / zt ** 2
    groups["CMFB"] = sum(device_noise(raw, "xcm.").values()) / zt ** 2
    return {
        "output_common_mode": float(operating["vcm"][0]), "fold_voltage": float(operating["vfold"][0]),
        "sink_conductance": sum(conductance.values()),
        "zt_frequency": ac["scale"], "zt": ac["transimpedance"],
        # the stage takes the current that the input stage delivers, which is -v(diff) there
        "hold_output": hold["vout"][order], "hold_current": -hold["hold"][order],
        "supply_frequency": ac["scale"], "supply": ac["supply"],
        "noise_frequency": frequency, "noise": groups,
    }


def network_blocks():
    folder = run_deck("bench/model/network.sp")
    beta, noise, supply = {}, {}, {}
    for code in range(16):
        beta[code] = float(read_table(folder / f"network_beta_{code}", ["beta"])["beta"][0].real)
        noise[code] = float(read_table(folder / f"network_noise_{code}", ["onoise_spectrum"])["onoise_spectrum"][0]) ** 2
        supply[code] = read_table(folder / f"network_supply_{code}", ["supply"])
    return beta, noise, supply


def unchopped_offset_sigma(fold_conductance, sink_conductance, gm1):
    """Offset that the cascodes' threshold mismatch leaves after CH3 and CH4.

    The cascodes are not chopped, so a mismatch between the two PMOS cascodes
    moves one folding node against the other, and the recycling mirrors'
    output conductance turns that into a current; the NMOS cascodes do the
    same through the sinks.
    """
    devices = subcircuit_devices(environment("SIGNOFF_NETLIST"), "akarel_output_stage")
    pmos = next((d for d in devices if d["gate"] == "pcasc" and "foldp" in (d["drain"], d["source"])), None)
    nmos = next((d for d in devices if d["gate"] == "icas" and "bp" in (d["drain"], d["source"])), None)
    if pmos is None or nmos is None:
        raise MeasurementError("no PMOS cascode on foldp or NMOS cascode on bp in the output stage")
    total = 0.0
    for conductance, device in ((fold_conductance, pmos), (sink_conductance, nmos)):
        sigma = MISMATCH[device["model"]] / math.sqrt(device["w"] * device["l"])
        total += (conductance * math.sqrt(2) * sigma / 2 / gm1) ** 2
    return math.sqrt(total)


def build_blocks():
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    devices = subcircuit_devices(environment("SIGNOFF_NETLIST"), "akarel_input_stage")
    front = input_stage_blocks(devices)
    back = output_stage_blocks(front, MODEL_CODE)
    beta, network_noise, network_supply = network_blocks()

    fold_noise = {}
    for source in (front, back):
        frequency = source["noise_frequency"]
        fit = (frequency >= 10) & (frequency <= 1e6)
        for name, power in source["noise"].items():
            white, flicker = fit_noise(frequency[fit], power[fit])
            chopped = (source is front and name not in ("bias", "CH3")) or name == "output sinks"
            fold_noise[name] = model.NoiseSource(white, flicker, chopped)

    frequency = front["supply_frequency"]
    network = network_supply[MODEL_CODE]
    if not np.allclose(network["scale"], frequency):
        raise MeasurementError("the network's supply sweep differs from the input stage's")
    output = np.interp(np.log(frequency), np.log(back["supply_frequency"]), back["supply"].real) + 1j * np.interp(
        np.log(frequency), np.log(back["supply_frequency"]), back["supply"].imag)
    blocks = model.Blocks(
        temperature=temperature, gm1=front["gm1"], gm2=front["gm2"],
        transfer_input=front["transfer_input"], transfer_gm1=front["transfer_gm1"], transfer_gm2=front["transfer_gm2"],
        zt_frequency=back["zt_frequency"], zt=back["zt"],
        hold_output=back["hold_output"], hold_current=back["hold_current"],
        beta=beta, fold_noise=fold_noise, network_noise=network_noise,
        supply_frequency=frequency, sweep_gm1=front["sweep_gm1"], sweep_gm2=front["sweep_gm2"],
        supply_input=front["supply"], supply_output=output, supply_network=network["supply"],
        raw_offset_sigma=front["raw_offset_sigma"],
        unchopped_offset_sigma=unchopped_offset_sigma(front["fold_conductance"], back["sink_conductance"], front["gm1"]),
    )
    blocks.extra = {"fold_voltage": back["fold_voltage"], "output_common_mode": back["output_common_mode"]}
    return blocks


def transistor_noise():
    """The whole amplifier's held-phase .noise, from the noise bench's own deck."""
    run_deck("bench/noise.sp")
    return post.noise()["in_nv"] * 1e-9


def label(name):
    return name.lower().replace(" ", "_")


def figures(blocks, transistor):
    budget = model.noise_budget(blocks, MODEL_CODE, NOISE_FREQUENCY)
    total = model.input_noise(blocks, MODEL_CODE, NOISE_FREQUENCY)
    result = {
        "noise_error_db": 20 * math.log10(total / transistor),
        "in_nv": total * 1e9,
        "transistor_in_nv": transistor * 1e9,
    }
    for name, power in budget.items():
        result[f"noise_{label(name)}_nv"] = math.sqrt(float(power)) * 1e9
    for name in ("Gm1 pair", "Gm2 pair", "recycling mirrors"):
        source = blocks.fold_noise[name]
        result[f"noise_{label(name)}_thermal_nv"] = math.sqrt(source.white) / blocks.gm1 * 1e9
        result[f"noise_{label(name)}_flicker_nv"] = math.sqrt(source.flicker / NOISE_FREQUENCY) / blocks.gm1 * 1e9
    result["chopped_in_nv_1hz"] = float(model.chopped_noise(blocks, MODEL_CODE, 1.0)[0]) * 1e9
    result["gm1_us"] = blocks.gm1 * 1e6
    result["gm2_us"] = blocks.gm2 * 1e6
    for code in (0b0000, 0b0010, 0b0100, 0b1111):
        result[f"gain_error_{model.code_name(code)}_pct"] = model.gain_error_pct(blocks, code)
    result["loop_gain_db"] = 20 * math.log10(model.dc_loop_gain(blocks, MODEL_CODE))
    result["linearity_0100_pct"] = float(np.max(np.abs(model.linearity(blocks, 0b0100, model.full_scale_input(0b0100))[2])))
    result["raw_offset_uv"] = blocks.raw_offset_sigma * 1e6
    result["unchopped_offset_uv"] = blocks.unchopped_offset_sigma * 1e6
    result["ripple_0100_mv"] = model.ripple_amplitude(blocks, 0b0100, blocks.raw_offset_sigma) * 1e3
    held = model.psrr_held_db(blocks)
    result["psrr_10mhz_db"] = float(np.interp(7.0, np.log10(blocks.supply_frequency), held))
    result["fold_v"] = blocks.extra["fold_voltage"]
    return result


def main():
    try:
        blocks = build_blocks()
        transistor = transistor_noise()
        model.save_blocks(blocks, Path(environment("SIGNOFF_DIR")) / "model_parameters.json")
        result = figures(blocks, transistor)
    except (MeasurementError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return post.print_figures("model", result)


if __name__ == "__main__":
    sys.exit(main())
