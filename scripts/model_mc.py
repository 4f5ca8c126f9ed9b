import os
import sys
from pathlib import Path

import measure
import model_params
import model_run
from measure import MeasureError


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = model_params.measure(folder / "params")
    path = folder / "params" / "model.params"
    model_params.write(params, path)
    figures = model_run.run(path, folder / "model", schedule="train")
    print("\n".join(measure.figure_lines(figures)))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model_run.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model_mc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
