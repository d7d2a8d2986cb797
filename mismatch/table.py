"""One markdown table of the mismatch spread at several benches and corners."""

import argparse
import sys
from pathlib import Path

from mismatch.spread import FIGURES, SpreadError, read_spread, shares, worst_instance


def bench_and_corner(path):
    bench, _, corner = Path(path).stem.partition("_")
    if bench not in FIGURES or not corner:
        raise SpreadError(f"{path}: the name is not BENCH_CORNER.csv for a bench of {', '.join(FIGURES)}")
    return bench, corner


def table_row(path, top):
    bench, corner = bench_and_corner(path)
    spread = read_spread(path)
    names, nominal, totals, rows = spread["names"], spread["nominal"], spread["totals"], spread["rows"]
    worst = worst_instance(names, nominal, totals, FIGURES[bench])
    fractions = shares([row["sigmas"][worst] for row in rows])
    ranked = sorted(zip(fractions, (row["group"] for row in rows)), key=lambda pair: -pair[0])
    largest = ", ".join(f"{group} {100 * fraction:.0f}%" for fraction, group in ranked[:top])
    return (f"| {bench} | {corner} | {names[worst]} | {nominal[worst]:.4g} | {totals[worst]:.3g} "
            f"| {nominal[worst] - 3 * totals[worst]:.4g} | {largest} |")


def gather(paths, top=4):
    lines = ["| Bench | Corner | Figure | Nominal | Sigma | Nominal - 3 sigma | Largest shares of the variance |",
             "|---|---|---|---|---|---|---|"]
    lines += [table_row(path, top) for path in paths]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mismatch.table", description=__doc__)
    parser.add_argument("spreads", nargs="+", type=Path, help="BENCH_CORNER.csv files of mismatch.spread")
    parser.add_argument("--out", required=True, type=Path, help="markdown file, e.g. build/spread/table.md")
    parser.add_argument("--top", type=int, default=4, help="groups listed in each row")
    arguments = parser.parse_args(argv)

    try:
        table = gather(arguments.spreads, arguments.top)
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(table)
    except (SpreadError, OSError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
