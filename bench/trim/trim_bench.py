import ast
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench.trim.run import simulate

CHECKS = Path(__file__).resolve().parent / "checks.py"

# The checks' cocotb tests in three Icarus processes at once, each group about 75 s of the 224 s
# that the six took one after another at tt in the clean-clone run CI-6. The planted fault
# trim_count_short reruns this bench after every other run, so its length is part of CI's tail.
GROUPS = {
    "offsets": ["offsets"],
    "window": ["count_window", "reset_during_search", "start_held"],
    "sets": ["near_boundaries", "seeds"],
}


def cocotb_tests(path=CHECKS):
    """Names of the functions of a test module that carry @cocotb.test()."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def check_groups(groups, tests):
    """Every test in exactly one group, and no group naming a test that is not there."""
    listed = [name for names in groups.values() for name in names]
    twice = sorted({name for name in listed if listed.count(name) > 1})
    missing = sorted(set(tests) - set(listed))
    unknown = sorted(set(listed) - set(tests))
    if twice or missing or unknown or not tests:
        raise ValueError(f"trim bench groups: twice {twice}, missing {missing}, unknown {unknown}")


def run_group(folder, group, names):
    """One group's tests in their own Icarus run: its misses, or None and why it stopped."""
    results = folder / f"misses_{group}.json"
    results.unlink(missing_ok=True)
    # A cocotb test that stops on an exception has not run its checks, so it is no count.
    crashed = simulate(folder / f"sim_{group}", "bench.trim.checks", {"TRIM_RESULTS": str(results)},
                       testcase=names)
    if crashed or not results.exists():
        return None, f"{crashed} cocotb tests of group {group} stopped; see {folder / f'sim_{group}/test.log'}"
    return json.loads(results.read_text()), None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_groups(GROUPS, cocotb_tests())
    with ThreadPoolExecutor(max_workers=len(GROUPS)) as pool:
        outcomes = list(pool.map(lambda item: run_group(folder, *item), GROUPS.items()))
    stopped = [error for _, error in outcomes if error]
    if stopped:
        for error in stopped:
            print(f"trim bench: {error}")
        sys.exit(1)
    misses = [miss for found, _ in outcomes for miss in found]
    for miss in misses:
        print(f"miss: {miss}")
    print(f"failures = {len(misses)}")


if __name__ == "__main__":
    main()
