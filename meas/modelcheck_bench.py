# ---------------------------------------------------------------------------
# modelcheck_bench.py  offset-path spectrum and ct count of the model
# ---------------------------------------------------------------------------
import os
import pathlib
import sys
import tempfile

from meas import model

OFFSET = 1e-3
CYCLES = 2 ** 18
SEGMENT = 1024


def figures(folder):
    result = model.offset_path_check(folder, OFFSET, CYCLES, SEGMENT)
    return [
        ("offset_path_fs4_db", f"{result['offset_path_fs4_db']:.4g}"),
        ("offset_path_fs8_db", f"{result['offset_path_fs8_db']:.4g}"),
        ("ct_count_error",     f"{result['ct_count_error']:d}"),
        ("ct_rate",            f"{result['ct_rate']:.6f}"),
        ("cycles",             f"{result['cycles']:d}"),
    ]


def main():
    try:
        if "SIGNOFF_DIR" in os.environ:
            lines = figures(pathlib.Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="modelcheck_") as folder:
                lines = figures(pathlib.Path(folder))
    except model.ModelError as error:
        print(f"modelcheck_bench: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
