"""Copy a dco bench run's frequency table into tests/cases for the logic and model benches."""

import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_table(path):
    """Rows (band, fine, f_hz) of a dco bench table; every band needs fine 0 and full scale."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows or rows[0] != ["band", "fine", "f_hz"]:
        raise MeasureError(f"{path}: the first row must be band,fine,f_hz")
    table = []
    for row in rows[1:]:
        try:
            band, fine, frequency = int(row[0]), int(row[1]), float(row[2])
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{path}: bad row {row}") from error
        table.append((band, fine, frequency))
    dco.band_overlaps({(band, fine): frequency for band, fine, frequency in table})
    return table


def write_table(path, table, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by benches/dco_table.py from the dco bench run {source}\n")
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "f_hz"])
        for band, fine, frequency in table:
            writer.writerow([band, fine, f"{frequency:.1f}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of the dco bench, holding dco_table.csv")
    parser.add_argument("name", help="table name, written to tests/cases/dco_table_NAME.csv")
    parser.add_argument("--source", required=True, help="words naming the run, such as 'tt, 1.8 V, 25 C'")
    arguments = parser.parse_args()
    try:
        table = read_table(os.path.join(arguments.run, "dco_table.csv"))
    except MeasureError as error:
        print(f"dco_table: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(ROOT, "tests", "cases", f"dco_table_{arguments.name}.csv"), table,
                arguments.source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
