import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# replica instances in bench/replicas.spice and the devices they copy
PAIRS = [
    ("ip/core.spice", ["xr1p1", "xr1p2", "xr1p3", "xr1p4"], ["xrr1", "xrr2", "xrr3", "xrr4"]),
    ("ip/core.spice", ["xrlp1", "xrlp2", "xrlp3"], ["xrl1", "xrl2", "xrl3"]),
    ("ip/int2.spice", ["xr2p1", "xr2p2", "xr2p3", "xr2p4"], ["xr2a", "xr2b", "xr2c", "xr2d"]),
    ("ip/int1.spice", ["xcf1a", "xcf1b"], ["xcf1a", "xcf1b"]),
    ("ip/int1.spice", ["xc1a", "xc1b", "xccmp", "xccmn"], ["xc1a", "xc1b", "xccmp", "xccmn"]),
    ("ip/int2.spice", ["xcf2a", "xcf2b"], ["xcf2a", "xcf2b"]),
    ("ip/int2.spice", ["xc2a", "xc2b"], ["xc2a", "xc2b"]),
]


def devices(path):
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        line = line.split(";")[0]
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        sizes = dict(re.findall(r"(\w+)=([^\s]+)", line))
        found[fields[0].lower()] = (model, sizes.get("w"), sizes.get("l"), sizes.get("m", "1"))
    return found


@pytest.mark.parametrize("path, originals, replicas", PAIRS)
def test_replica_matches_block(path, originals, replicas):
    block = devices(path)
    copies = devices("bench/replicas.spice")
    for original, replica in zip(originals, replicas):
        assert original in block, f"{original} missing from {path}"
        assert replica in copies, f"{replica} missing from the replicas"
        assert copies[replica] == block[original], f"{replica} differs from {path} {original}"
