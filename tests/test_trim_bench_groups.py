import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.trim.trim_bench import GROUPS, check_groups, cocotb_tests


def test_groups_hold_every_check_once():
    tests = cocotb_tests()
    assert len(tests) == 6
    check_groups(GROUPS, tests)


def test_cocotb_tests_reads_decorated_functions_only(tmp_path):
    module = tmp_path / "checks.py"
    module.write_text("import cocotb\n\n@cocotb.test()\nasync def one(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n@cocotb.test\nasync def two(dut):\n    pass\n")
    assert cocotb_tests(module) == ["one", "two"]


@pytest.mark.parametrize("groups", [
    {"a": ["one"], "b": ["one", "two"]},  # twice
    {"a": ["one"]},  # two missing
    {"a": ["one", "two", "three"]},  # three unknown
])
def test_bad_groups_fail(groups):
    with pytest.raises(ValueError):
        check_groups(groups, ["one", "two"])


def test_no_tests_fail():
    with pytest.raises(ValueError):
        check_groups({}, [])
