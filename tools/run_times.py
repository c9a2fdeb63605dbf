import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_WORDS = "s CPU in the simulations"
CPU_LINE = re.compile(r"(?:^|\s)(\d+(?:\.\d+)?) s CPU in the simulations\s*$")
STARTED = ("run.log.cmd", "command.log.cmd")  # written by signoff as a deck or command run starts
LOGS = ("run.log", "command.log", "post.log")


def run_folders(top):
    """Every run folder below top: signoff writes the command line of each run into it first."""
    return sorted({path.parent for name in STARTED for path in Path(top).rglob(name)})


def bench_of(folder, top):
    """The bench folder's path below top, such as spec/modulator; the point's folder is dropped."""
    return folder.parent.relative_to(top).as_posix()


def run_cpu(folder):
    """CPU seconds that the run's command or post script printed, None where it printed none."""
    found = []
    for name in LOGS:
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if CPU_WORDS in line:
                    match = CPU_LINE.search(line)
                    if not match:
                        raise ValueError(f"{path}: cannot read {line.strip()!r}")
                    found.append(float(match.group(1)))
    if len(found) > 1:
        raise ValueError(f"{folder}: {len(found)} CPU lines, one expected")
    return found[0] if found else None


def run_wall(folder):
    """Seconds from the run's command line to the last file that the run or its post script wrote."""
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    start = min((folder / name).stat().st_mtime for name in STARTED if (folder / name).is_file())
    return max(stamps) - start


def table(top):
    folders = run_folders(top)
    if not folders:
        raise ValueError(f"{top}: no run folders")
    benches = defaultdict(list)
    for folder in folders:
        benches[bench_of(folder, top)].append((run_cpu(folder), run_wall(folder)))
    rows = []
    for bench, runs in sorted(benches.items()):
        cpu = [seconds for seconds, _ in runs if seconds is not None]
        rows.append({"bench": bench, "runs": len(runs), "without_cpu": len(runs) - len(cpu),
                     "cpu_s": sum(cpu), "wall_s": sum(wall for _, wall in runs),
                     "longest_s": max(wall for _, wall in runs)})
    return rows


def markdown(rows):
    lines = ["| Bench | Runs | CPU s of the simulations | Wall s, summed over runs | Longest run, s |",
             "|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: -max(row["cpu_s"], row["wall_s"])):
        cpu = f"{row['cpu_s']:.0f}"
        if row["without_cpu"]:
            cpu += f" ({row['without_cpu']} runs print none)"
        lines.append(f"| {row['bench']} | {row['runs']} | {cpu} | {row['wall_s']:.0f} | {row['longest_s']:.0f} |")
    lines.append(f"| all | {sum(row['runs'] for row in rows)} | {sum(row['cpu_s'] for row in rows):.0f} "
                 f"| {sum(row['wall_s'] for row in rows):.0f} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU and wall time by bench from a signoff run's folders")
    parser.add_argument("folders", nargs="+", type=Path)
    for top in parser.parse_args().folders:
        print(f"{top}\n\n{markdown(table(top))}\n")


if __name__ == "__main__":
    sys.exit(main())
