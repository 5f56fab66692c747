"""Reruns of a signoff sim run folder with the kit's mismatch kept on one device group, or a fixed
threshold shift on it.

A copy of the kit's models gains the instance parameters mm (scales the mismatch draw) and dvt
(added to the threshold shift). Every instance still draws its random number, so a device outside
the group, set to mm=0, leaves the others with the draws that they had in the full run.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

MODELS = {
    "models_fet.spice": ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"],
    "models_capacitors.spice": ["sky130_fd_pr__cap_mim_m3_1"],
}
DEVICE = re.compile(r"^x\S+\s+(.*?)\s(sky130_fd_pr__(?:nfet_01v8|pfet_01v8|cap_mim_m3_1))(?:\s.*)?$", re.I)


def patch_models(text, names):
    """Add mm and dvt to each named subcircuit of the kit's model file."""
    out, inside = [], False
    for line in text.splitlines():
        head = line.split()
        if len(head) >= 2 and head[0].lower() == ".subckt" and head[1] in names:
            inside = True
            line += " mm=1 dvt=0"
        elif inside and head[:1] == [".ends"]:
            inside = False
        elif inside:
            line = line.replace("MC_MM_SWITCH*AGAUSS", "MC_MM_SWITCH*mm*AGAUSS")
            if line.lstrip("+ ").startswith("delvto") and line.rstrip().endswith("}"):
                line = line.rstrip()[:-1] + "+dvt}"
        out.append(line)
    return "\n".join(out) + "\n"


def short(net):
    net = net.lower()
    return net.split("xota_", 1)[1] if net.startswith("xota_") else net


def classify(subckt, nodes, model):
    """Device group of one instance, from its subcircuit, model and terminals."""
    model = model.lower()
    if subckt == "bias":
        return "bias"
    if "cap_mim" in model:
        return "capacitors"
    if subckt not in ("int1", "ota"):
        return "other"
    drain, gate, source = (short(n) for n in nodes[:3])
    ends = {drain, source}
    if "pfet" in model and gate == "ib":
        if "s" in ends:
            return "tail"
        return "reference" if ends & {"vbn", "vbref"} else "pmos_mirror"
    if "nfet" in model and gate in ("vbn", "cmc") and ends & {"fn", "fp"}:
        return "sinks"
    if "nfet" in model and gate in ("vbn", "vbref"):
        return "reference"
    if "pfet" in model and gate in ("cmc", "vbref"):
        return "tail"
    if gate in ("vbnc", "vbpc"):
        return "cascodes"
    if "pfet" in model and "s" in ends:
        return "input_pair"
    return "other"


GROUPS = ["bias", "pmos_mirror", "reference", "sinks", "input_pair", "tail", "cascodes", "capacitors", "other"]


def mask_netlist(text, group, shift):
    """Keep mismatch on the group's devices and shift their thresholds; count what was kept."""
    out, subckt, kept = [], None, 0
    for line in text.splitlines():
        head = line.split()
        if head[:1] and head[0].lower() == ".subckt":
            subckt = head[1].lower()
        elif head[:1] and head[0].lower() == ".ends":
            subckt = None
        match = DEVICE.match(line)
        if match and subckt is not None:
            nodes, model = match.group(1).split(), match.group(2)
            if classify(subckt, nodes, model) in group:
                kept += 1
                if shift and "cap_mim" not in model:
                    line += f" dvt={shift}"
            else:
                line += " mm=0"
        out.append(line)
    return "\n".join(out) + "\n", kept


def prepare(run, folder, group, shift):
    folder.mkdir(parents=True, exist_ok=True)
    deck = (run / "run.sp").read_text()
    for name, subckts in MODELS.items():
        found = re.search(rf"^\.include\s+(\S*/{name})\s*$", deck, re.M)
        if not found:
            raise SystemExit(f"{run}/run.sp: no include of {name}")
        (folder / name).write_text(patch_models(Path(found.group(1)).read_text(), subckts))
        deck = deck.replace(found.group(0), f".include {name}")
    (folder / "run.sp").write_text(deck)
    settings = next((p / "spice/.spiceinit" for p in run.parents if (p / "spice/.spiceinit").is_file()), None)
    if settings is None:
        raise SystemExit(f"{run}: no spice/.spiceinit above it")
    (folder / ".spiceinit").write_text(settings.read_text())
    netlist, kept = mask_netlist((run / "cells.spice").read_text(), group, shift)
    if not kept:
        raise SystemExit(f"{run}: no device in {', '.join(group)}")
    (folder / "cells.spice").write_text(netlist)
    return kept


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m papmod.groups")
    parser.add_argument("bench", help="measurement of papmod.measure that reads the run")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of signoff sim")
    parser.add_argument("--group", action="append", choices=GROUPS, required=True)
    parser.add_argument("--shift-mv", type=float, default=0.0, help="threshold shift of the group")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)

    label = "+".join(options.group) + (f"_shift{options.shift_mv:g}mV" if options.shift_mv else "")
    failed = 0
    for run in options.runs:
        folder = options.out / label / run.name
        kept = prepare(run, folder, set(options.group), options.shift_mv * 1e-3)
        log = folder / "run.log"
        with log.open("w") as stream:
            simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT)
        measured = subprocess.run([sys.executable, "-m", "papmod.measure", options.bench, str(folder)],
                                  capture_output=True, text=True)
        if simulated.returncode or measured.returncode:
            print(f"{label} {run.name}: failed, see {log}", file=sys.stderr)
            failed += 1
            continue
        figures = " ".join(measured.stdout.split())
        print(f"{label} {run.name} devices={kept}: {figures}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
