import sys
from collections import OrderedDict
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")


def transistor(fields):
    """Terminals, model and parameters of a kit transistor instance, or None for any other line."""
    if len(fields) < 7 or fields[0][:1] not in "Xx" or "fet_" not in fields[5]:
        return None
    try:
        params = dict(item.split("=", 1) for item in fields[6:])
    except ValueError:
        return None
    return fields[1:5], fields[5], params


def reduce_netlist(text):
    """Merge the fingers of each transistor and drop dummies whose four terminals share one net.

    Fingers that share every terminal, model, width and length become one instance with m copies.
    The kit scales mismatch by its mult parameter, which is set to the same count, so the merged
    device keeps the variance of its independent fingers and is binned on the finger's width.
    """
    groups = OrderedDict()
    order = []
    for line in text.splitlines():
        found = transistor(line.split())
        if found is None:
            order.append(line)
            continue
        (drain, gate, source, body), model, params = found
        if drain == gate == source == body:
            continue
        if float(params.get("m", "1")) != 1 or float(params.get("mult", "1")) != 1:
            raise ValueError(f"already multiplied: {line}")
        key = (model, gate, body, params["w"], params["l"], params.get("nf", "1"), tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": line.split()[0], "drain": drain, "source": source, "count": 0,
                           **{name: 0.0 for name in JUNCTIONS}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for name in JUNCTIONS:
            group[name] += float(params.get(name, "0"))

    lines = []
    for item in order:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        model, gate, body, width, length, fingers = item[:6]
        count = group["count"]
        junctions = " ".join(f"{name}={group[name] / count:.6g}" for name in JUNCTIONS)
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                     f"w={width} l={length} nf={fingers} {junctions} m={count} mult={count}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m papmod.reduce EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    if not source.is_file():
        print(f"reduce: {source}: no such file", file=sys.stderr)
        return 1
    try:
        target.write_text(reduce_netlist(source.read_text()))
    except (KeyError, ValueError) as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
