import json
import os
from pathlib import Path

import cocotb

from bench.trim.harness import ModelSource, residual, search, with_offset
from model.params import params_from_values


@cocotb.test()
async def searches(dut):
    """Searches listed in $TRIM_CASES around the model."""
    results = []
    for case in json.loads(Path(os.environ["TRIM_CASES"]).read_text()):
        params = params_from_values(case["params"])
        if "offset" in case:
            params = with_offset(params, case["offset"])
        driver, code, _ = await search(dut, ModelSource(params, case.get("seed", 1)))
        results.append({"name": case["name"], "code": code, "residual": residual(params, code),
                        "failures": driver.failures})
    Path(os.environ["TRIM_RESULTS"]).write_text(json.dumps(results, indent=1))
