#!/usr/bin/env python3
"""Stands in for `ngspice -b DECK` in the comparator model tests, printing a stored log for each deck."""

import os
import sys


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "-b":
        print(f"fake ngspice: unexpected arguments {arguments}")
        return 2
    name = os.path.splitext(os.path.basename(arguments[1]))[0]
    case = os.path.join(os.environ["MODEL_COMPARATOR_CASE"], f"{name}.log")
    if not os.path.isfile(case):
        print(f"fake ngspice: no log {case}")
        return 3
    with open(case, encoding="ascii") as handle:
        text = handle.read()
    exit_code = 0
    if text.startswith("exit "):
        first, text = text.split("\n", 1)
        exit_code = int(first.split()[1])
    sys.stdout.write(text)
    return exit_code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
