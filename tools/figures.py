import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path, names):
    text = Path(path).read_text()
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}: cannot read line {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return {name: found[name] for name in names}


def emit(name, value, unit_scale=1.0):
    print(f"{name} = {value * unit_scale:.6g}")


def simulation_cpu(path):
    """CPU seconds that bench/cpu_time.sh wrote at the end of a deck, printed as the command benches print theirs."""
    text = Path(path).read_text().strip()
    try:
        seconds = float(text)
    except ValueError:
        raise ValueError(f"{path}: {text!r} is not a number of seconds") from None
    if not seconds > 0:
        raise ValueError(f"{path}: {seconds} s of CPU is not a simulation")
    print(f"{seconds:.0f} s CPU in the simulations", file=sys.stderr)
    return seconds
