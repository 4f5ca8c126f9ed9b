import os
import sys
from pathlib import Path

import measure
import model_params
import model_run
from measure import MeasureError


def run_model(folder, schedule):
    """The block benches of this corner and draw into folder, then the model on their parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = model_params.measure(folder)
    path = folder / "model.params"
    model_params.write(params, path)
    return model_run.run(path, folder, schedule=schedule)


def offset_figures(params_path):
    """The comparator offset of the draw in mV, signed for its spread over draws and as a magnitude."""
    offset = model_params.read(params_path)["cmp_offset"] * 1e3
    return {"cmp_offset_mv": offset, "cmp_offset_magnitude_mv": abs(offset)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = run_model(folder / "model", "train")
    figures.update(offset_figures(folder / "model" / "model.params"))
    print("\n".join(measure.figure_lines(figures)))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model_run.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model_mc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
