import csv
import statistics
import sys
from collections import defaultdict
from pathlib import Path

COLUMNS = ("cell", "arc", "table", "own_ps", "kit_ps")


class KitMedianError(Exception):
    pass


def cell_medians(path: Path) -> tuple[dict[str, tuple[int, float]], float]:
    """Median relative error per cell and over all rows of signoff's reference CSV, in percent."""
    if not path.is_file():
        raise KitMedianError(f"signoff reference table {path} is missing; run signoff first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise KitMedianError(f"{path} lacks the columns {', '.join(missing)}")
        errors = defaultdict(list)
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise KitMedianError(f"{path}:{number}: unreadable row {row}") from None
            if kit <= 0:
                raise KitMedianError(f"{path}:{number}: kit value {kit} ps is not positive")
            errors[row["cell"]].append(100.0 * abs(own - kit) / kit)
    if not errors:
        raise KitMedianError(f"{path} holds no rows")
    everything = [value for values in errors.values() for value in values]
    return ({cell: (len(values), statistics.median(values)) for cell, values in errors.items()},
            statistics.median(everything))


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m apex_spread.kit_median REFERENCE.csv", file=sys.stderr)
        return 2
    try:
        medians, overall = cell_medians(Path(argv[0]))
    except KitMedianError as error:
        print(f"kit_median: {error}", file=sys.stderr)
        return 2
    print("| Cell | Compared values | Median error (%) |")
    print("| --- | --- | --- |")
    for cell, (count, median) in medians.items():
        print(f"| {cell} | {count} | {median:.1f} |")
    print(f"| all | {sum(count for count, _ in medians.values())} | {overall:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
