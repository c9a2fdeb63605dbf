import re
from pathlib import Path

# A failed control command leaves ngspice's exit code at 0, so its log is read as well.
LOG_ERRORS = re.compile(r"error|too many args|no such|not available|timestep too small|singular", re.IGNORECASE)


def check_log(path):
    for line in Path(path).read_text(errors="replace").splitlines():
        if LOG_ERRORS.search(line):
            raise RuntimeError(f"{path}: ngspice reported {line.strip()!r}")
