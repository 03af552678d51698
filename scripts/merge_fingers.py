#!/usr/bin/env python3
"""Clovane extraction with parallel fingers merged"""
import re
import sys
from collections import OrderedDict

# Magic writes one instance a finger. Fingers with the same four nets, model, W and L are one
# device in parallel: one instance with m = N carries N times the current and charge, so the
# junction areas and perimeters are the fingers' mean. mult = N scales the kit's mismatch
# sigma as 1/sqrt(W L mult), as N independent fingers average. A device whose four terminals are
# one net (a dummy on VSS) carries nothing and is dropped. Every other line passes as written.
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AVERAGED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not out:
                raise MergeError("continuation line before any line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_fet(line):
    """(name, nets, model, {param: text}) of an X line whose model is a kit FET, else None."""
    words = line.split()
    models = [i for i, w in enumerate(words) if FET.match(w)]
    if not models:
        return None
    i = models[0]
    if i != 5:
        raise MergeError(f"FET line without four nets: {line}")
    params = OrderedDict()
    for w in words[6:]:
        key, eq, value = w.partition("=")
        if not eq or not key or not value:
            raise MergeError(f"unparsed parameter '{w}' in: {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"FET without {key}: {line}")
    if "m" in params or "mult" in params:
        raise MergeError(f"FET already multiplied: {line}")
    for key in AVERAGED:
        float(params.get(key, "0"))
    return words[0], tuple(words[1:5]), words[5], params


def merge(text):
    """The netlist with parallel fingers merged; (netlist, fingers in, devices out, dropped)."""
    lines = logical_lines(text)
    out, groups, first = [], OrderedDict(), {}
    fingers = dropped = 0
    depth = 0
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        fet = parse_fet(line) if line[:1] in "xX" else None
        if fet is None:
            out.append(line)
            continue
        if depth != 1:
            raise MergeError(f"FET outside one subcircuit: {line}")
        name, nets, model, params = fet
        fingers += 1
        if len(set(nets)) == 1:
            dropped += 1
            continue
        fixed = tuple((k, v) for k, v in params.items() if k not in AVERAGED)
        key = (nets, model, fixed)
        if key not in groups:
            groups[key] = []
            first[key] = len(out)
            out.append(None)
        groups[key].append(params)
    for n, (key, members) in enumerate(groups.items()):
        nets, model, fixed = key
        count = len(members)
        mean = {k: sum(float(p.get(k, "0")) for p in members) / count for k in AVERAGED}
        words = [f"XF{n}", *nets, model]
        words += [f"{k}={mean[k]:.6g}" for k in AVERAGED]
        words += [f"{k}={v}" for k, v in fixed]
        words += [f"m={count}", f"mult={count}"]
        out[first[key]] = " ".join(words)
    if depth != 0:
        raise MergeError("unbalanced .subckt and .ends")
    if fingers == 0:
        raise MergeError("no kit FET in the netlist")
    return "\n".join(out) + "\n", fingers, len(groups), dropped


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    src, dst = argv[1], argv[2]
    try:
        with open(src) as f:
            text, fingers, devices, dropped = merge(f.read())
    except (OSError, MergeError, ValueError) as exc:
        raise SystemExit(f"merge_fingers: {src}: {exc}")
    cells = re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)
    head = (f"* {', '.join(cells)}: Magic's extraction with parallel fingers merged\n"
            f"* written by scripts/merge_fingers.py from {src}: {fingers} fingers, "
            f"{dropped} dummies dropped, {devices} devices. Do not edit.\n")
    with open(dst, "w") as f:
        f.write(head + text)
    print(f"merge_fingers: wrote {dst}, {fingers} fingers as {devices} devices, "
          f"{dropped} dummies dropped")


if __name__ == "__main__":
    main(sys.argv)
