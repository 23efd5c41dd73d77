import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin import model  # noqa: E402
from volpin.cards import PARAMETERS_FILE  # noqa: E402
from volpin.measure import MeasureError  # noqa: E402
from volpin.sizing import SizingError  # noqa: E402
from volpin.spice import SimulationError, corner_supply, signoff_environment  # noqa: E402


def main():
    header, netlist, run = signoff_environment()
    params = model.fit_model(header, netlist, run, corner_supply())
    (run / PARAMETERS_FILE).write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    print(f"vdd_ref_v = {params['vdd_ref']:.4g}")
    print(f"offset_27c_mv = {params['offset'] * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, SizingError, model.ModelError) as error:
        raise SystemExit(f"cards bench failed: {error}")
