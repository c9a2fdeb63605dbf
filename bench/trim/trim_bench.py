import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench.trim.run import simulate


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "misses.json"
    results.unlink(missing_ok=True)

    # A cocotb test that stops on an exception has not run its checks, so it is no count.
    crashed = simulate(folder / "sim", "bench.trim.checks", {"TRIM_RESULTS": str(results)})
    if crashed or not results.exists():
        print(f"trim bench: {crashed} cocotb tests stopped; see {folder / 'sim/test.log'}")
        sys.exit(1)
    misses = json.loads(results.read_text())
    for miss in misses:
        print(f"miss: {miss}")
    print(f"failures = {len(misses)}")


if __name__ == "__main__":
    main()
