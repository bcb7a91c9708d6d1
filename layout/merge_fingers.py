"""Generator: writes the extracted core with each device's parallel fingers merged into one instance."""

import argparse
import re
import sys
from collections import defaultdict

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_fet(line):
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or not FET.match(fields[5]):
        return None
    params = {}
    for item in fields[6:]:
        key, _, value = item.partition("=")
        params[key.lower()] = value
    return {"name": fields[0], "nets": fields[1:5], "model": fields[5], "params": params}


# Fingers merge only with fingers of the same orientation. At Vds = 0 the
# kit's charge partition (xpart = 0) gives the drain side less gate charge
# than the source side, so turning a finger round moves capacitance between
# its two nets.
def group_key(device):
    other = tuple(sorted((k, v) for k, v in device["params"].items() if k not in JUNCTION))
    return (device["model"], *device["nets"], other)


def merge(fingers, mode):
    first = fingers[0]
    count = len(fingers)
    totals = {key: sum(float(f["params"].get(key, 0)) for f in fingers) for key in JUNCTION}
    width = float(first["params"]["w"])
    others = {k: v for k, v in first["params"].items() if k not in JUNCTION and k != "w"}

    # The kit's threshold shift depends on the instance width, so m with the
    # finger width keeps every finger's model, where nf with the summed width
    # does not.
    if mode == "nf":
        geometry = {**totals, "w": width * count, **others, "nf": count}
    else:
        geometry = {**{k: v / count for k, v in totals.items()}, "w": width, **others,
                    "mult": count, "m": count}
    text = " ".join(f"{k}={v:.6g}" if isinstance(v, float) else f"{k}={v}" for k, v in geometry.items())
    return f"{first['name']} {' '.join(first['nets'])} {first['model']} {text}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--mode", choices=("m", "nf"), default="m")
    args = parser.parse_args()

    with open(args.extracted) as handle:
        lines = logical_lines(handle.read())

    groups = defaultdict(list)
    order = []
    for line in lines:
        device = parse_fet(line)
        if device is None:
            order.append(line)
            continue
        key = group_key(device)
        if key not in groups:
            order.append(key)
        groups[key].append(device)

    with open(args.merged, "w") as out:
        out.write(f"* {args.extracted} with merged fingers ({args.mode}), written by layout/merge_fingers.py\n")
        for item in order:
            out.write((merge(groups[item], args.mode) if isinstance(item, tuple) else item) + "\n")

    fingers = sum(len(group) for group in groups.values())
    print(f"{fingers} fingers in {len(groups)} instances ({args.mode})", file=sys.stderr)


if __name__ == "__main__":
    main()
