import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path


def violations(report: Path) -> Counter:
    root = ElementTree.parse(report).getroot()
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ValueError(f"{report}: not a KLayout report database")
    counts = Counter()
    for item in root.find("items").findall("item"):
        category = item.findtext("category")
        if category is None:
            raise ValueError(f"{report}: an item without a category")
        counts[category.strip("'")] += 1
    return counts


def main(arguments: list[str]) -> int:
    if len(arguments) != 1:
        print("usage: drc_clean.py RUN_DIR", file=sys.stderr)
        return 2
    reports = sorted(Path(arguments[0]).glob("*_full.lyrdb"))
    if len(reports) != 1:
        print(f"drc_clean: expected one *_full.lyrdb in {arguments[0]}, found {len(reports)}", file=sys.stderr)
        return 2
    try:
        counts = violations(reports[0])
    except (ElementTree.ParseError, OSError, ValueError) as error:
        print(f"drc_clean: {error}", file=sys.stderr)
        return 2
    if counts:
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        print(f"drc_clean: fail: {sum(counts.values())} violations ({rules}) in {reports[0]}")
        return 1
    print(f"drc_clean: pass: no violation in {reports[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
