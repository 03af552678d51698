#!/usr/bin/env python3
"""Trim rule record for doc/records/trim_rule.md."""

import argparse
import datetime
import math
import sys
import tomllib
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent)]
from crossings_table import CrossingsError, passives, read_run  # noqa: E402
from clovane import trim  # noqa: E402

KEEP_LOSS_DB = 0.5  # the rule's code may give up at most this much IIP3 to the best code
BENCH = "model"
NEEDED = ("code_ratio", "code", "code_model", "iip3_dbm", "trim_loss_db", "rule_refused")
RULE = ("k_dc", "code_rule", "rule_loss_db", "rule_loss_swept_db")
COLUMNS = (("a3/b3", "code_ratio", "{:.3f}"), ("k_DC", "k_dc", "{:.3f}"),
           ("trim code", "code", "{:.0f}"), ("rule code", "code_rule", "{:.0f}"),
           ("model-optimal code", "code_model", "{:.0f}"),
           ("rule loss (dB)", "rule_loss_db", "{:.2f}"), ("trim loss (dB)", "trim_loss_db", "{:.2f}"),
           ("IIP3 trimmed (dBm)", "iip3_dbm", "{:+.2f}"), ("IIP3 at the rule's code (dBm)", "iip3_rule_dbm", "{:+.2f}"),
           ("rule loss over its sweeps (dB)", "rule_loss_swept_db", "{:.2f}"))


def load_corners(paths):
    """Corners {name: settings, with 'config'} from each configuration and the files it includes."""
    corners = {}
    for path in paths:
        seen, todo = [], [Path(path)]
        while todo:
            file = todo.pop(0)
            try:
                config = tomllib.loads(file.read_text())
            except (OSError, tomllib.TOMLDecodeError) as error:
                raise CrossingsError(f"cannot read {file}: {error}") from None
            seen.append(file)
            for entry in config.get("corner", []):
                if entry["name"] in corners:
                    raise CrossingsError(f"corner {entry['name']} is named twice")
                corners[entry["name"]] = {**entry, "config": str(path)}
            todo += [Path(name) for name in ([config["include"]] if isinstance(config.get("include"), str)
                                             else config.get("include", [])) if Path(name) not in seen]
    if not corners:
        raise CrossingsError("the configurations name no corner")
    return corners


def find_run(folders, corner):
    """The one folder that holds a model run at a corner, and what read_run gives for it."""
    found = []
    for folder in folders:
        figures, seconds, output, notes = read_run(folder, BENCH, corner)
        if output is not None:
            found.append((figures, seconds, output, notes))
    if len(found) > 1:
        raise CrossingsError(f"{corner} has model runs in {len(found)} folders: "
                             + ", ".join(str(item[2]) for item in found))
    return found[0] if found else ({}, None, None, [])


def judge(figures):
    """(status, why) of one run: 'kept' within KEEP_LOSS_DB, 'lost', 'refused' or 'failed'."""
    if not figures:
        return "failed", "no figures"
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        return "failed", "no " + ", ".join(missing)
    if figures["rule_refused"] not in (0, 1):
        return "failed", f"rule_refused = {figures['rule_refused']:g}"
    if figures["rule_refused"] == 1:
        return "refused", "the rule refused the part"
    missing = [name for name in RULE if name not in figures]
    if missing:
        return "failed", "no " + ", ".join(missing)
    loss = figures["rule_loss_db"]
    if not (math.isfinite(loss) and loss >= 0):
        return "failed", f"rule_loss_db = {loss}"
    if loss > KEEP_LOSS_DB:
        return "lost", f"{loss:.2f} dB below the best code"
    return "kept", f"{loss:.2f} dB below the best code"


def verdict(rows):
    """True when every row's rule code is within KEEP_LOSS_DB of the best code."""
    if not rows:
        raise CrossingsError("no corner to judge")
    return all(row["status"] == "kept" for row in rows)


def collect(corners, folders):
    rows = []
    for name, settings in corners.items():
        figures, seconds, output, notes = find_run(folders, name)
        status, why = judge(figures) if output is not None else ("failed", "no run")
        # the trimmed IIP3 at the rule's code comes from that code's own composite sweep
        if status in ("kept", "lost"):
            figures = {**figures, "iip3_rule_dbm": figures.get(f"iip3_swept_code{figures['code_rule']:.0f}_dbm")}
        said = [note for note in notes if note.startswith(f"{BENCH} failed") or "refused" in note]
        if status in ("failed", "refused") and said:
            why += "; " + "; ".join(said)
        rows.append({"corner": name, "settings": settings, "figures": figures, "seconds": seconds,
                     "output": output, "status": status, "why": why})
    return rows


def cell(figures, name, form):
    value = figures.get(name)
    return "—" if value is None else form.format(value) if math.isfinite(value) else str(value)


def dates(rows):
    times = [row["output"].stat().st_mtime for row in rows if row["output"] is not None]
    if not times:
        return "no run"
    stamp = [datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
             for t in (min(times), max(times))]
    return f"runs ended {stamp[0]} to {stamp[1]}"


def page(rows, command, configs):
    kept = verdict(rows)
    judged = [row for row in rows if row["status"] in ("kept", "lost")]
    lines = ["# Composite-null trim rule in the model", "",
             f"This page is generated by `scripts/trim_rule_table.py` from the runs below. Rerun `{command}` to renew it.",
             "",
             "The model bench runs the DC trim as CI does and, beside it, the composite-null rule: TSEL=11 sweeps "
             f"at k0 and k0 + 1 with k0 = floor(a3/b3 + d + δ), k_DC where the line through their cubics "
             f"crosses zero, and the code round(k_DC + δ), with a third sweep when that code lies outside the "
             f"pair. Here d = {trim.DEPARTURE:g} and δ = {trim.RF_OFFSET:g} code steps. The model's IIP3 over codes 0 to 7 judges both codes: each loss is the best code's IIP3 "
             "less the IIP3 at that code, from the model's chains over the codes, which it builds from the "
             "TSEL=01 and TSEL=10 sweeps with the composite sweep's departure at the trimmed code carried "
             "in proportion to the code. The trimmed IIP3, at the trim's code and at the rule's, comes from "
             "that code's own TSEL=11 sweep, and the loss over the rule's sweeps compares the codes that the "
             "rule swept in the same way. The figures come from the model, fed by runs with the core from its "
             f"extraction. The rule is kept in the model only if its loss is at most {KEEP_LOSS_DB} dB at every "
             "corner and crossing.", "",
             "## Runs", "",
             "| item | value |", "|---|---|",
             f"| command | `{command}` |",
             f"| date | {dates(rows)} |",
             "| bench | `signoff sim CONFIG model --corner CORNER --samples 0`, one corner a run |",
             "| configurations | " + ", ".join(f"`{path}`" for path in configs) + " |", "",
             "## Results", "",
             "| corner | process, VDD, temp, passives | " + " | ".join(title for title, _, _ in COLUMNS)
             + " | run (s) | rule |",
             "|---" * (len(COLUMNS) + 4) + "|"]
    for row in rows:
        s = row["settings"]
        where = f"{s.get('process', '')}, {s.get('vdd', '')} V, {s.get('temp', '')} C, {passives(s)}"
        seconds = "—" if row["seconds"] is None else f"{row['seconds']:.0f}"
        lines.append(f"| {row['corner']} | {where} | "
                     + " | ".join(cell(row["figures"], name, form) for _, name, form in COLUMNS)
                     + f" | {seconds} | {row['status']}: {row['why']} |")
    lines += ["", "## Verdict", ""]
    if kept:
        worst = max(judged, key=lambda row: row["figures"]["rule_loss_db"])
        lines.append(f"The rule's code lies within {KEEP_LOSS_DB} dB of the model's best code at all {len(rows)} "
                     f"corners and crossings (largest loss {worst['figures']['rule_loss_db']:.2f} dB, at "
                     f"{worst['corner']}), so the model meets the keep condition.")
    else:
        misses = [row for row in rows if row["status"] != "kept"]
        lines.append(f"The model does not meet the keep condition at {len(misses)} of {len(rows)} corners and "
                     "crossings: " + "; ".join(f"{row['corner']} ({row['status']}: {row['why']})" for row in misses)
                     + ".")
    if judged:
        trim_worst = max(judged, key=lambda row: row["figures"]["trim_loss_db"])
        moved = [row["corner"] for row in judged if row["figures"]["code_rule"] != row["figures"]["code"]]
        lines += ["", f"The DC trim's largest loss is {trim_worst['figures']['trim_loss_db']:.2f} dB, at "
                      f"{trim_worst['corner']}. The rule picks another code than the trim at "
                  + (", ".join(moved) if moved else "no corner") + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the page to write")
    parser.add_argument("folders", nargs="+", help="signoff sim output folders holding spec/model/CORNER")
    parser.add_argument("--config", action="append", required=True,
                        help="a configuration whose corners are judged, in order; repeat")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the page")
    args = parser.parse_args(argv)

    # Read the runs
    try:
        corners = load_corners(args.config)
        rows = collect(corners, args.folders)
    except CrossingsError as error:
        print(f"trim_rule_table: {error}; {args.out} left as it was", file=sys.stderr)
        return 2
    for row in rows:
        print(f"trim_rule_table: {row['corner']}: {row['status']} ({row['why']})")

    # Write the page
    Path(args.out).write_text(page(rows, args.command, args.config))
    kept = verdict(rows)
    print(f"trim_rule_table: wrote {args.out}; the rule is within {KEEP_LOSS_DB} dB at "
          f"{sum(row['status'] == 'kept' for row in rows)} of {len(rows)} corners, so it "
          f"{'meets' if kept else 'misses'} the keep condition")
    return 0 if kept else 1


if __name__ == "__main__":
    sys.exit(main())
