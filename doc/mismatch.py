"""Writes doc/mismatch.rst from the log of `make mismatch`."""

import sys

from record import page


def main(log_path, status, commit, command):
    about = ("The whole channel's fast-compare bench under the eight fixed-seed mismatch samples of CI, at the"
             " slow and fast corners, untrimmed and on the drawn channel's extracted netlist. CI runs these"
             " samples at typical only.")
    print(page("Mismatch at the slow and fast corners", about, command, status, commit, log_path))


if __name__ == "__main__":
    main(*sys.argv[1:])
