"""Writes doc/crossings.rst from the log of `make crossings`."""

import sys
import tomllib
from pathlib import Path

from record import page

CONFIG = Path("bench/crossings.toml")


def main(log_path, status, commit, command):
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    table = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Process", "     - vdd (V)",
             "     - Temperature (C)", "     - Passives"]
    for corner in corners:
        table += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                  f"     - {corner['temp']}", f"     - {corner['res']}"]
    table.append("")
    about = ("The fast-compare bench at the crossings of the specification's ranges, outside CI, with every"
             " block on the drawn channel's extracted netlist.")
    print(page("Crossings", about, command, status, commit, log_path, table))


if __name__ == "__main__":
    main(*sys.argv[1:])
