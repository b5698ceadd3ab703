#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")


class AntennaError(RuntimeError):
    pass


def read_report(path):
    """Results of each rule in a KLayout report database, by rule name."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise AntennaError(f"{path}: no such file") from None
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: not a report database ({error})") from None
    except OSError as error:
        raise AntennaError(f"{path}: cannot be read ({error.strerror})") from None

    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise AntennaError(f"{path}: not a report database, no categories or items")

    results = {}
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category or not category.strip("' "):
            raise AntennaError(f"{path}: an item names no rule")
        multiplicity = item.findtext("multiplicity") or "1"
        try:
            count = int(multiplicity)
        except ValueError:
            raise AntennaError(f"{path}: multiplicity '{multiplicity}' is not a number") from None
        rule = category.strip("' ")
        results[rule] = results.get(rule, 0) + count
    return results


def kit_script():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    script = Path(root) / KIT_DRC
    if not script.is_file():
        raise AntennaError(f"{script}: no such file")
    return script


def run_deck(gds, folder):
    """The kit's antenna deck on one block, KLayout on one thread; the report's path."""
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such file")
    block = gds.stem
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    command = [sys.executable, str(kit_script()), f"--path={gds.resolve()}", f"--topcell={block}",
               "--antenna_only", "--mp=1", "--density_thr=1", f"--run_dir={folder.resolve()}"]
    log = folder / "antenna.log"
    with log.open("w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)

    # the kit's script exits 1 both on results and on a deck that failed, so the report decides
    report = folder / f"{block}_{block}_antenna.lyrdb"
    if not report.is_file():
        raise AntennaError(f"{block}: the deck wrote no report (exit {result.returncode}), see {log}")
    results = read_report(report)
    if result.returncode != 0 and not results:
        raise AntennaError(f"{block}: the deck exited {result.returncode} with an empty report, see {log}")
    return report, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="antenna",
                                     description="The kit's KLayout antenna deck on drawn blocks.")
    parser.add_argument("gds", nargs="+", help="one GDS a block, named after its top cell")
    parser.add_argument("--out", type=Path, default=Path("build/antenna"))
    arguments = parser.parse_args(argv)

    failed = False
    for gds in arguments.gds:
        block = Path(gds).stem
        try:
            report, results = run_deck(gds, arguments.out / block)
        except AntennaError as error:
            print(f"antenna: {error}", file=sys.stderr)
            failed = True
            continue
        total = sum(results.values())
        print(f"{block}: {total} antenna results ({report})")
        for rule, count in sorted(results.items()):
            print(f"  {rule}: {count}")
        failed = failed or total > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
