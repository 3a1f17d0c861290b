# ----------------------------------------------------------------------
# step_table.py       corner table of the step bench from a signoff run
# ----------------------------------------------------------------------

"""Prints an RST table of the step bench's figures at every corner, read
from the run logs that `signoff run signoff/ringamp.toml` leaves under
build/signoff/ringamp/spec/step, and the yield of each sampled corner."""

import pathlib
import re
import sys

FIGURES = ["settle_ns", "settle_ok", "phase_error_mv", "az_residual_mv", "final_error_mv", "iavg_ua"]
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match and match[1] in FIGURES:
            found[match[1]] = match[2]
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return found


def main(folder):
    runs = pathlib.Path(folder)
    if not runs.is_dir():
        raise SystemExit(f"{runs}: no such folder")
    nominal, samples = [], {}
    for run in sorted(runs.iterdir()):
        log = run / "run.log"
        if not log.is_file():
            raise SystemExit(f"{run}: no run.log")
        corner = run.name.split("_cload")[0]
        figures = read_figures(log)
        if "sample" in run.name:
            samples.setdefault(corner, []).append(float(figures["settle_ok"]))
        else:
            nominal.append((corner, figures))
    if not nominal:
        raise SystemExit(f"{runs}: no corner runs")

    rows = [["Corner", *FIGURES]] + [[corner, *(figures[name] for name in FIGURES)] for corner, figures in nominal]
    print_table(rows)
    print()
    rows = [["Corner", "Samples", "Settled", "Yield"]]
    for corner, values in sorted(samples.items()):
        rows.append([corner, str(len(values)), str(int(sum(values))), f"{sum(values) / len(values):.3f}"])
    print_table(rows)


def print_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip())
    print(rule)
    for row in rows[1:]:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ringamp/spec/step")
