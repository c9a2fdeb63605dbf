import sys
from pathlib import Path

TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
RESISTORS = ("sky130_fd_pr__res_high_po",)
JUNCTIONS = ("ad", "pd", "as", "ps")


def _parameters(fields, line):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"cannot read {line!r}")
        try:
            values[name.lower()] = float(value.lower().replace("k", "e3"))
        except ValueError:
            raise ValueError(f"{name} is not a number in {line!r}") from None
    return values


def merge(text):
    """Magic's flat netlist with parallel transistors merged into one instance with m and mult.

    Transistors are parallel when model, gate, bulk, W and L agree and drain and source
    join the same two nets either way round. Dummies, with gate, drain and source on one
    net, are dropped. Resistors, capacitors and every other line pass unchanged.
    """
    lines = text.splitlines()
    order = []
    groups = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx":
            order.append(line)
            continue
        model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise ValueError(f"no kit device in {line!r}")
        if model.startswith(RESISTORS):
            order.append(line)
            continue
        if model not in TRANSISTORS or fields[5] != model:
            raise ValueError(f"unexpected device in {line!r}")

        name, drain, gate, source, bulk = fields[:5]
        values = _parameters(fields[6:], line)
        missing = [key for key in ("w", "l") + JUNCTIONS if key not in values]
        if missing:
            raise ValueError(f"{', '.join(missing)} missing in {line!r}")
        if drain == gate == source:
            continue
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, drain, gate, source, bulk, values["w"], values["l"])
        if key not in groups:
            groups[key] = (name, [])
            order.append(key)
        groups[key][1].append(values)

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, width, length = item
        name, members = groups[item]
        count = len(members)
        junctions = " ".join(f"{key}={sum(member[key] for member in members) / count:.6g}" for key in JUNCTIONS)
        copies = f" m={count} mult={count}" if count > 1 else ""
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {junctions} w={width:g} l={length:g}{copies}")
    return "\n".join(merged) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_extracted.py EXTRACTED MERGED")
    source = Path(argv[1])
    text = source.read_text()
    if ".subckt" not in text.lower():
        raise SystemExit(f"{source}: no subcircuit")
    merged = merge(text)
    Path(argv[2]).write_text(f"* {source.name} with parallel transistors merged by tools/merge_extracted.py\n" + merged)


if __name__ == "__main__":
    main(sys.argv)
