"""Build every sizing table from ngspice sweeps at the tt corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cml
import hbt
import mos

HERE = Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(HERE.parent / "build" / "sizing"), help="run folder")
    parser.add_argument("--only", choices=["mos", "hbt", "cml"], action="append", help="build only these tables")
    arguments = parser.parse_args()
    tables = HERE / "tables"
    tables.mkdir(exist_ok=True)
    for name, module in (("mos", mos), ("hbt", hbt), ("cml", cml)):
        if arguments.only and name not in arguments.only:
            continue
        module.build(Path(arguments.folder) / name, tables)
        print(f"{name} tables built")


if __name__ == "__main__":
    main()
