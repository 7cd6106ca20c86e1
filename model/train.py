"""Training on the model: the RTL in Icarus closes its loops around the plant."""

import json
from pathlib import Path

from azorx import logic_sim
from model.plant import params_to_dict


class TrainingError(RuntimeError):
    pass


def train_codes(params, folder, seed=1):
    """Band, integral and DAC codes that the logic finds on the plant built from params.

    A normal start: dark at reset, so the dark trim runs, then light at
    params.ipp. Raises TrainingError when training ends in FAIL or runs out of
    its word count before DATA.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.json"
    path.write_text(json.dumps(params_to_dict(params), indent=1) + "\n")
    try:
        results = logic_sim.run(folder, ["train"], path,
                                extra_env={"AZORX_SEED": str(seed), "AZORX_TRACE": str(folder / "trace.json")})
    except logic_sim.LogicBenchError as error:
        raise TrainingError(str(error)) from error

    record = results["train"]
    figures = record["figures"]
    if record["state"] == "FAIL":
        raise TrainingError(f"training ended in FAIL with code {record['fail_code']} at {params.corner}")
    if record["state"] != "DATA" or not record["passed"]:
        raise TrainingError(f"training stopped in {record['state']} after {record['words']} words at "
                            f"{params.corner}: {'; '.join(record['misses'])}")
    return {"band": figures["band"], "int_code": figures["int_code"], "dac_code": figures["dac_code"],
            "state": record["state"], "fail_code": record["fail_code"], "ring_hz": figures["ring_hz"]}
