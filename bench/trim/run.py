import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl/trim_search.sv", ROOT / "bench/trim/search_tb.sv"]


def simulate(folder, module, env, testcase=None):
    """Build the search with its block bench in Icarus and run one cocotb module.

    Returns the number of cocotb tests that failed; a build error raises.
    """
    folder = Path(folder).resolve()
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="search_tb", build_dir=folder, always=True,
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
    results = runner.test(test_module=module, hdl_toplevel="search_tb", build_dir=folder, test_dir=folder,
                          extra_env={"PYTHONPATH": path, **env}, log_file=folder / "test.log",
                          testcase=testcase)
    tests = ElementTree.parse(results).getroot().iter("testcase")
    counted = [case.find("failure") is not None or case.find("error") is not None for case in tests]
    if not counted:
        raise RuntimeError(f"cocotb ran no test of {module}; see {folder / 'test.log'}")
    return sum(counted)
