#!/usr/bin/env python3
"""Stands in for `ngspice -p` in the carries tests, as a converter with no circuit behind it."""

import bisect
import os
import sys

LSB = 2.0 / 1024
VDD = 1.8
FIRST_READ_S = 1332.5e-9
PERIOD_S = 1e-6


def read_case(path):
    """Transfer and faults of the case file. Conversions are counted from 1."""
    case = {"gain": 1.0, "offset_lsb": 0.0, "shift": {}, "missing": [], "replace": {}, "print": {}, "exit": None}
    with open(path, encoding="ascii") as handle:
        for line in handle:
            words = line.split(None, 2)
            if not words or words[0].startswith("#"):
                continue
            key = words[0]
            if key in ("gain", "offset_lsb"):
                case[key] = float(words[1])
            elif key == "shift":
                case["shift"][int(words[1])] = float(words[2])
            elif key == "missing":
                case["missing"].append(int(words[1]))
            elif key in ("replace", "print"):
                case[key][int(words[1])] = words[2].rstrip("\n")
            elif key == "exit":
                case["exit"] = int(words[1])
            else:
                raise SystemExit(f"fake_ngspice: unknown key {key} in {path}")
    return case


def transitions(case):
    """Input at which the code turns from j - 1 to j, for j of 1 to 1023."""
    step = LSB / case["gain"]
    edges = {j: (j - 512 + case["offset_lsb"]) * step for j in range(1, 1024)}
    for code, lsb in case["shift"].items():
        edges[code] += lsb * step
        edges[code + 1] += lsb * step
    for code in case["missing"]:
        edges[code] = edges[code + 1]
    return [edges[j] for j in range(1, 1024)]


def main():
    case = read_case(os.environ["CARRIES_CASE"])
    edges = transitions(case)
    level = 0.0
    count = 0
    for command in sys.stdin:
        command = command.strip()
        print(f"ngspice {count} -> {command}", flush=True)
        if command.startswith("source "):
            if not os.path.isfile(command.split(None, 1)[1]):
                print("Error: cannot open the deck", flush=True)
        elif command.startswith("alter vinput dc = "):
            level = float(command.rsplit("=", 1)[1])
        elif command.startswith("tran ") or command == "resume":
            count += 1
            if case["exit"] == count:
                return
            print(f"1 : condition met: stop  when time > {FIRST_READ_S + (count - 1) * PERIOD_S:.6e}", flush=True)
        elif command.startswith('echo "carries_read'):
            if count in case["print"]:
                print(case["print"][count], flush=True)
            if count in case["replace"]:
                print(case["replace"][count], flush=True)
                continue
            stopped = FIRST_READ_S + (count - 1) * PERIOD_S + 0.5e-9
            code = bisect.bisect_right(edges, level)
            bits = " ".join(f"{VDD:g}" if code >> bit & 1 else "0" for bit in range(9, -1, -1))
            print(f"carries_read {stopped:.6g} {level:.6g} {VDD:g} {bits}", flush=True)
        elif command.startswith("echo "):
            print(command[5:].strip('"'), flush=True)
        elif command == "quit":
            return


if __name__ == "__main__":
    main()
