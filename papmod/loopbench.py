import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.loop import Loop, ParameterError, density, simulate
from model.spectrum import sndr_osr64_db, sndr_osr256_db

from .measure import density as density_measure
from .measure import drift, settling
from .measure.table import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
# the bench drive of every modulator deck
VREF_V = 0.8


class BenchError(Exception):
    pass


def inline(path, lines):
    """Deck text with its own includes expanded, as signoff expands them for a deck bench."""
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            name = match.group(1).strip("\"'").replace("$ROOT", str(ROOT))
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            if not target.is_file():
                raise BenchError(f"{path.name}: no file {name}")
            inline(target, lines)
        else:
            lines.append(line)
    return lines


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_deck(bench, folder, wanted, params=None):
    """One bench deck at signoff's corner and netlist, in its own folder; returns the figures it printed."""
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    body = inline(BENCHES / f"{bench}.sp", [])
    deck = [f"papmod {bench} for the loop model", f".include {header}", f".include {netlist}"]
    deck += body[1:]
    for name, value in (params or {}).items():
        deck = [re.sub(rf"(^\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", line) for line in deck]
    run = folder / bench
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{bench}: ngspice failed ({errors[0] if errors else f'exit {result.returncode}'})")
    found = figures(result.stdout)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{bench}: printed no {', '.join(missing)}")
    return found, run


def unit_areas(text, cell):
    """Capacitor area between each pair of nets of one subcircuit, nets in lower case."""
    areas, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "sky130_fd_pr__cap_mim_m3_1" in words:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            pair = frozenset(word.lower() for word in words[1:3])
            areas[pair] = areas.get(pair, 0.0) + float(sizes["w"]) * float(sizes["l"])
    return areas


def ratio(areas, top, bottom, feedback):
    """Capacitor ratio of the two sides, averaged; every unit of a block is the same size."""
    values = []
    for side in ("p", "n"):
        sample_area = areas.get(frozenset((f"{top}{side}", f"{bottom}{side}")))
        feedback_area = areas.get(frozenset((f"x{side}", f"{feedback}{side}")))
        if not sample_area or not feedback_area:
            raise BenchError(f"no capacitors {top}{side}-{bottom}{side} or x{side}-{feedback}{side} in the netlist")
        values.append(sample_area / feedback_area)
    return sum(values) / 2


def capacitor_ratios():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    int1 = unit_areas(netlist, "int1")
    int2 = unit_areas((ROOT / "blocks" / "int2.spice").read_text(), "int2")
    return {
        "int1_capacitor_ratio": ratio(int1, "t", "b", "out"),
        "int2_gain": ratio(int2, "t", "b", "out"),
        "int2_dac_gain": ratio(int2, "t", "d", "out"),
    }


def effective_slew(step_v, tau_ns, settle_ns, tolerance=1e-3):
    """Slew rate, V/us, at which a slew then a linear tail of tau settles the step to the tolerance
    in the measured time. The step first kicks the output away through Ci1, so the ramp's own slope
    would settle it too early."""
    step = abs(step_v)
    if settle_ns <= tau_ns * math.log(1 / tolerance):
        return step / tau_ns * 1e3

    def settle(slew):
        return step / slew - tau_ns + tau_ns * math.log(slew * tau_ns / (tolerance * step))

    low, high = 1e-9, step / tau_ns
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if settle(middle) > settle_ns else (low, middle)
    return math.sqrt(low * high) * 1e3


def loop_benches(folder):
    """The block benches that set a 400-cycle density: phase, gains, step, slew and the comparator."""
    clock, _ = run_deck("clkgen", folder, ["phase_ns"])
    ota, _ = run_deck("ota", folder, ["gain_db"])
    _, step_folder = run_deck("settling", folder, [])
    try:
        step = settling.run(step_folder)
    except settling.PhaseTooShort:
        # a step slower than a quarter of the long phase, as with a wrong capacitor ratio, is
        # run again with a phase long enough to read it
        _, step_folder = run_deck("settling", folder / "long", [], {"long_phase": "6u"})
        step = settling.run(step_folder)
    comp, _ = run_deck("comp", folder, ["offset_mv", "hysteresis_mv"])
    parameters = {
        "vref_v": VREF_V,
        "phase_ns": clock["phase_ns"],
        "int1_gain": step["step_gain"],
        "int1_ota_gain_db": ota["gain_db"],
        "int1_tau_ns": step["tau_ns"],
        "int1_slew_v_per_us": effective_slew(step["step_v"], step["tau_ns"], step["t_settle_ns"]),
        # int2's ota is the same design at half the current, so its gain is at least this
        "int2_ota_gain_db": ota["gain_db"],
        "comp_offset_mv": comp["offset_mv"],
        "comp_hysteresis_mv": comp["hysteresis_mv"],
    }
    parameters.update(capacitor_ratios())
    return parameters


def noise_estimates(folder):
    """Sampled noise per conversion from .noise, referred to each integrator's input."""
    noise, _ = run_deck("noise", folder, ["sampled_cs1_uv", "sampled_cs2_uv", "phase2_summing_uv"])
    cs1, cs2, summing = noise["sampled_cs1_uv"], noise["sampled_cs2_uv"], noise["phase2_summing_uv"]
    # Cs1 on both sides, C4 taken equal to it (same capacitance and switches), and the summing
    # nodes at the end of phase 2; int2 samples on Cs2 in both phases
    return {
        "int1_noise_uv": math.sqrt(2 * cs1 ** 2 + 2 * cs1 ** 2 + summing ** 2),
        "int2_noise_uv": 2 * cs2,
    }, noise


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def model_bench(folder):
    parameters = loop_benches(folder)
    _, offset_folder = run_deck("offset", folder, [])
    parameters["int1_offset_mv"] = drift.run(offset_folder)["vos_mv"]
    estimates, raw = noise_estimates(folder)
    parameters.update(estimates)
    ratio_note = parameters.pop("int1_capacitor_ratio")
    loop = Loop.from_parameters(parameters)
    # kept for make sweep
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    show({name: value for name, value in parameters.items() if not name.endswith("noise_uv")})
    print(f"int1_capacitor_ratio = {ratio_note:.6g}")
    print("noise figures below are estimates from .noise, since the transient has no device noise")
    show(raw)
    show(estimates)
    print(f"sndr_osr256_db = {sndr_osr256_db(loop):.6g}")
    print(f"sndr_osr64_db = {sndr_osr64_db(loop):.6g}")


def agreement_bench(folder, vin, cycles=400):
    parameters = loop_benches(folder)
    parameters.pop("int1_capacitor_ratio")
    # the offset bench and the noise estimates are not rerun here: the transient is noiseless,
    # and an offset of 0.2 mV moves a 400-cycle density by under 0.0003
    parameters.update({"int1_offset_mv": 0.0, "int1_noise_uv": 0.0, "int2_noise_uv": 0.0})
    loop = Loop.from_parameters(parameters)

    _, run = run_deck("density", folder, [], {"vin": vin, "cycles": cycles})
    table = read_table(run / "density.dat", density_measure.COLUMNS)
    transistor_bits = density_measure.decisions(table)
    transistor = density_measure.measure(table)
    model_decisions = simulate(loop, np.full(cycles, vin), noise=False)
    model_bits = [int(decision > 0) for decision in model_decisions]

    model = density(model_decisions)
    first = next((index for index, (a, b) in enumerate(zip(transistor_bits, model_bits)) if a != b), cycles)
    show(parameters)
    # the transistor run's own error from ideal serves the transfer row
    show({"first_different_bit": first, "density_transistors": transistor["value"],
          "signed_error": transistor["signed_error"], "error": transistor["error"],
          "density_model": model, "density_diff_signed": model - transistor["value"],
          "density_diff": abs(model - transistor["value"])})


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR"):
        print("loopbench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if arguments == ["model"]:
            model_bench(folder)
        elif arguments == ["agreement"]:
            if "SIGNOFF_VIN" not in os.environ:
                raise BenchError("SIGNOFF_VIN is not set")
            agreement_bench(folder, float(os.environ["SIGNOFF_VIN"]))
        else:
            print("usage: python3 -m papmod.loopbench {model|agreement}", file=sys.stderr)
            return 2
    except (BenchError, MeasureError, ParameterError, KeyError, ValueError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
