# ----------------------------------------------------------------------
# bench_table.py      corner tables of one bench from a signoff run
# ----------------------------------------------------------------------

"""Prints an RST table of one bench's figures at every corner, read from
the run logs that `signoff run signoff/ringamp.toml` leaves under
build/signoff/ringamp/spec/BENCH, and the yield of each sampled corner."""

import pathlib
import re
import sys

FIGURES = {
    "step": ["settle_ns", "settle_ok", "phase_error_mv", "az_residual_mv", "final_error_mv", "iavg_ua"],
    "static": ["error_mv", "error_worst_v", "gain_error_pct", "offset_mv"],
    "noise": ["vin_uv", "sampled_uv", "az_uv", "amp_uv", "trip_v", "az_level_v"],
    "supply": ["iavg_ua", "ipeak_ma"],
    "startup": ["cycles", "settled"],
}
YIELD = {"step": "settle_ok"}
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(log, names):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return found


def main(folder, bench):
    if bench not in FIGURES:
        raise SystemExit(f"{bench}: not one of {', '.join(FIGURES)}")
    names = FIGURES[bench]
    runs = pathlib.Path(folder)
    if not runs.is_dir():
        raise SystemExit(f"{runs}: no such folder")
    nominal, samples = [], {}
    for run in sorted(runs.iterdir()):
        log = run / "run.log"
        if not log.is_file():
            raise SystemExit(f"{run}: no run.log")
        corner = run.name.split("_cload")[0]
        figures = read_figures(log, names)
        if "sample" in run.name:
            if bench not in YIELD:
                raise SystemExit(f"{run}: a sample of a bench without a yield figure")
            samples.setdefault(corner, []).append(float(figures[YIELD[bench]]))
        else:
            nominal.append((corner, figures))
    if not nominal:
        raise SystemExit(f"{runs}: no corner runs")

    rows = [["Corner", *names]] + [[corner, *(figures[name] for name in names)] for corner, figures in nominal]
    print_table(rows)
    if samples:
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
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: bench_table.py BENCH [FOLDER]")
    bench = sys.argv[1]
    main(sys.argv[2] if len(sys.argv) == 3 else f"build/signoff/ringamp/spec/{bench}", bench)
