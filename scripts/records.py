#!/usr/bin/env python3
"""Clovane two-tone records."""

import argparse
import json
import os
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from clovane import measure, records  # noqa: E402
from clovane.records import RecordError  # noqa: E402

RECORDS_CONFIG = "records/records.toml"
SIGNOFF_CONFIG = "signoff/clovane.toml"
LIMITS = "signoff/clovane.limits.toml"
POWERS = (-35, -30, -25, -20)
NGSPICE_MAX = 4

# ngspice processes a run holds at once: the record benches run the tones and the floor side by
# side, CI's two_tone adds the CODE=0 run. The model bench's own parallelism is not known here, so
# it runs alone.
WEIGHTS = {"record": 2, "two_tone": 3, "model": NGSPICE_MAX}


def ngspice_limit():
    """CLOVANE_NGSPICE as a count, or None where it is not set."""
    limit = os.environ.get("CLOVANE_NGSPICE")
    if not limit:
        return None
    if not limit.isdigit() or int(limit) < 1:
        raise SystemExit(f"records: CLOVANE_NGSPICE={limit!r} is not a positive count")
    return int(limit)


def weight(kind):
    """ngspice processes a run of this kind holds, with CLOVANE_NGSPICE capping the benches' own."""
    limit = ngspice_limit()
    return WEIGHTS[kind] if limit is None else min(WEIGHTS[kind], limit)


def say(message):
    print(f"records: {message}", flush=True)


def date():
    return subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()


class Job:
    def __init__(self, config, bench, corner, weight, out):
        self.config, self.bench, self.corner, self.weight = config, bench, corner, weight
        self.out = Path(out) / f"{bench}-{corner}"
        self.argv = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
                     "--out", str(self.out)]
        self.process = None
        self.started = None
        self.seconds = None
        self.run = None

    @property
    def command(self):
        return shlex.join(self.argv)

    @property
    def log(self):
        return self.out / "spec" / self.bench / self.corner / "command.log"

    def start(self):
        self.started = time.monotonic()
        self.process = subprocess.Popen(self.argv, cwd=ROOT, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True,
                                        env={**os.environ, "CLOVANE_NGSPICE": str(self.weight)})

    def finish(self):
        stdout, _ = self.process.communicate()
        self.seconds = time.monotonic() - self.started
        self.stdout = stdout
        self.out.mkdir(parents=True, exist_ok=True)
        (self.out / "signoff.out").write_text(stdout)
        (self.out / "signoff.rc").write_text(f"{self.process.returncode}\n")
        log_text = self.log.read_text(errors="replace") if self.log.is_file() else None
        try:
            self.run = records.read_run(self.bench, self.corner, self.process.returncode, stdout, log_text)
        except RecordError as error:
            self.run = records.Run(self.bench, self.corner, "failed", {}, f"unreadable output: {error}")


def reread(job):
    """Read a finished run's saved output instead of running it again."""
    saved = job.out / "signoff.out"
    if not saved.is_file():
        raise RecordError(f"{saved}: no saved run to read")
    first = min(path.stat().st_mtime for path in job.out.rglob("*") if path.is_file())
    job.seconds = saved.stat().st_mtime - first
    log_text = job.log.read_text(errors="replace") if job.log.is_file() else None
    rc = job.out / "signoff.rc"
    if rc.is_file():
        status = int(rc.read_text().strip())
    else:
        status = 1 if "exited with" in saved.read_text(errors="replace") else 0
    try:
        job.run = records.read_run(job.bench, job.corner, status, saved.read_text(), log_text)
    except RecordError as error:
        job.run = records.Run(job.bench, job.corner, "failed", {}, f"unreadable output: {error}")
    say(f"read {job.bench} at {job.corner} from {saved}: {job.run.status}")


def saved_dates(jobs):
    """Start and end of the saved runs, from their files' times, as `date` prints them."""
    stamps = sorted(path.stat().st_mtime for job in jobs for path in job.out.rglob("*")
                    if path.is_file())
    return tuple(time.strftime("%a %b %d %H:%M:%S UTC %Y", time.gmtime(t))
                 for t in (stamps[0], stamps[-1]))


def run_all(jobs, cores, reuse=False):
    """Run the jobs, starting each while the ngspice processes in flight stay within cores; with
    reuse, read the runs already in their folders."""
    if reuse:
        for job in jobs:
            reread(job)
        return
    waiting, running, done = list(jobs), [], 0
    while waiting or running:
        while waiting and (free := cores - sum(job.weight for job in running)) >= 1:
            # a job that finds fewer cores free than it holds runs its ngspice fewer at a time
            job = waiting.pop(0)
            job.weight = min(job.weight, free)
            job.start()
            running.append(job)
            say(f"started {job.bench} at {job.corner} ({job.weight} ngspice): {job.command}")
        time.sleep(2)
        for job in [job for job in running if job.process.poll() is not None]:
            running.remove(job)
            job.finish()
            done += 1
            detail = f": {job.run.reason}" if job.run.reason else ""
            say(f"{done} of {len(jobs)}: {job.bench} at {job.corner} {job.run.status} "
                f"after {job.seconds:.0f} s{detail}")


def view(job):
    """Which netlist of each cell the run simulated, from the netlists signoff wrote."""
    folder = job.out / "netlists"
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        name = path.name.removesuffix(".spice")
        if name.endswith(".schematic"):
            schematic.append(name.removesuffix(".schematic"))
        elif "extracted" in path.read_text(errors="replace").splitlines()[0]:
            extracted.append(name)
        else:
            schematic.append(f"{name} (unmarked netlist)")
    return extracted, schematic


def corner_text(name):
    corners = {entry["name"]: entry for entry in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}
    corner = corners[name]
    passives = corner.get("res", "typical")
    return f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, passives {passives})"


def show(value, digits=4):
    if value is None:
        return "—"
    if isinstance(value, float):
        return f"{value:.{digits}g}"
    return str(value)


class Page:
    def __init__(self, title):
        self.lines = [f"# {title}", ""]

    def text(self, *paragraph):
        self.lines += [" ".join(paragraph), ""]

    def heading(self, title, level=2):
        self.lines += [f"{'#' * level} {title}", ""]

    def table(self, header, rows):
        self.lines.append("| " + " | ".join(header) + " |")
        self.lines.append("|" + "---|" * len(header))
        for row in rows:
            self.lines.append("| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |")
        self.lines.append("")

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(self.lines).rstrip() + "\n")


def run_section(page, jobs, command, started, ended, configs, corners, level=2, codes=None):
    """The run's facts; returns the cells that every run simulated from their extraction."""
    cells = tomllib.loads((ROOT / configs[0]).read_text()).get("cell", [])
    parasitics = {cell["name"]: cell.get("parasitics", "rc") for cell in cells if "layout" in cell}
    views = [view(job) for job in jobs if (job.out / "netlists").is_dir()]
    extracted, schematic = views[0] if views else ([], [])
    if any(other != views[0] for other in views):
        extracted = []
    page.heading("Run", level)
    facts = [
        ["command", f"`{command}`"],
        ["script", f"`{shlex.join(['python3', 'scripts/records.py', *sys.argv[1:]])}`"],
        ["date", f"{started} to {ended}"],
        ["configuration", ", ".join(f"`{config}`" for config in configs) + f" (corners from `{LIMITS}`)"],
        ["corner", "; ".join(corner_text(corner) for corner in corners)],
        ["view", "extracted by Magic: " + (", ".join(f"{name} (parasitics {parasitics.get(name, '?')})"
                                                      for name in extracted) or "none")
         + f"; schematic: {', '.join(schematic)}"],
    ]
    if codes is not None:
        facts.insert(5, ["codes", ", ".join(str(code) for code in codes)])
    page.table(["item", "value"], facts)
    return extracted


def runs_section(page, jobs, level=2):
    page.heading("Runs", level)
    page.text("Each run is one `signoff sim` command. Its wall time includes the trim's DC sweeps.")
    page.table(["bench", "corner", "command", "wall time (s)", "result"],
               [[job.bench, job.corner, f"`{job.command}`", f"{job.seconds:.0f}",
                 job.run.status + (f": {job.run.reason}" if job.run.reason else "")] for job in jobs])


def figures_section(page, jobs, level=2):
    page.heading("Every figure as printed", level)
    names = []
    for job in jobs:
        names += [name for name in job.run.figures if name not in names]
    page.table(["figure", *[f"{job.bench} {job.corner}" for job in jobs]],
               [[name, *[show(job.run.figures.get(name), 6) for job in jobs]] for name in names])


def failures_section(page, problems, level=2):
    page.heading("Failures and refusals", level)
    if problems:
        page.lines += [f"- {problem}" for problem in problems] + [""]
    else:
        page.text("None: every run measured.")


def job_problems(jobs, extracted):
    problems = [f"{job.bench} at {job.corner}, {job.run.status}: {job.run.reason}"
                for job in jobs if job.run.status != "measured"]
    if "core" not in extracted:
        problems.append("the core was not simulated from its extraction in every run")
    return problems


def trim_of(jobs, problems):
    """The DC trim's code and a3/b3, which every run must agree on."""
    seen = {(job.run.figures["code"], job.run.figures["code_ratio"]) for job in jobs
            if "code" in job.run.figures and "code_ratio" in job.run.figures}
    if len(seen) > 1:
        problems.append(f"the runs' trims disagree: {sorted(seen)}")
    return sorted(seen)[0] if seen else (None, None)


# ---- targets

def tt_record(args, benches, title, target, *about):
    """Run the benches at tt (or re-read them), and open the page with its run and trim."""
    jobs = [Job(RECORDS_CONFIG, bench, "tt", weight("record"), args.out) for bench in benches]
    started = date()
    run_all(jobs, args.cores, args.reuse)
    ended = date()
    if args.reuse:
        started, ended = saved_dates(jobs)

    page = Page(title)
    page.started = started
    page.text(f"This page is generated by `scripts/records.py` (`make {target}`) from the run below.",
              "Rerun the target to renew it.")
    page.text(*about)
    extracted = run_section(page, jobs, args.command, started, ended, [RECORDS_CONFIG], ["tt"])
    problems = job_problems(jobs, extracted)
    code, ratio = trim_of(jobs, problems)
    return jobs, page, problems, extracted, code, ratio


def limit_corners():
    return [entry["name"] for entry in tomllib.loads((ROOT / LIMITS).read_text())["corner"]]


def chosen_corners(args, default):
    corners = limit_corners()
    if not args.corner:
        return default or corners
    if unknown := [name for name in args.corner if name not in corners]:
        raise SystemExit(f"records: unknown corner(s) {unknown}; the limits have {corners}")
    return args.corner


def code_sweep_section(page, args, corner, codes, jobs, started, ended):
    """One corner's runs, results and RF-optimal code; returns its problems and, for a full sweep,
    the datasheet's data."""
    page.heading(corner_text(corner))
    extracted = run_section(page, jobs, args.command, started, ended, [RECORDS_CONFIG], [corner], 3,
                            codes)
    problems = job_problems(jobs, extracted)
    code, ratio = trim_of(jobs, problems)

    page.heading("Results", 3)
    rows, products = [], {}
    for number, job in zip(codes, jobs):
        figures = job.run.figures
        if job.run.status == "measured":
            products[number] = complex(figures["im3_re"], figures["im3_im"])
        rows.append([number, show(figures.get("iip3_dbm")), show(figures.get("im3_dbc")),
                     show(figures.get("floor_dbc")), show(figures.get("im3_floor_margin_db"), 3),
                     show(figures.get("fund_out_dbm")), show(figures.get("im3_re"), 4),
                     show(figures.get("im3_im"), 4), job.run.status])
    page.table(["code", "IIP3 (dBm)", "IM3 (dBc)", "floor (dBc)", "margin (dB)", "fundamental out (dBm)",
                "product re", "product im", "status"], rows)
    page.text("Output levels are into the 10 kohm differential load. The product is the 20 MHz",
              "phasor divided by the 40 MHz one, so that its magnitude is the IM3 in dBc and its",
              "phase is the same reference at every code.")

    page.heading("RF-optimal code", 3)
    try:
        optimum = records.rf_optimum(products, codes)
    except RecordError as error:
        problems.append(f"no RF-optimal code: {error}")
        page.text(f"No RF-optimal code could be read: {error}.")
    else:
        facts = [["DC trim code", show(code)], ["DC trim a3/b3", show(ratio)],
                 ["RF-optimal code (least IM3)", str(optimum.code)],
                 ["RF null between codes", show(optimum.fraction, 3) if optimum.fraction is not None else "none"],
                 ["product at the null (dBc)", show(measure.db20(optimum.depth)) if optimum.depth else "—"],
                 ["second difference / slope about the code", show(optimum.linearity, 3)]]
        if optimum.fraction is not None and ratio is not None:
            met = records.within_half_step(optimum.fraction, ratio)
            facts.append(["RF null less a3/b3 (steps)", f"{optimum.fraction - ratio:+.3f}"])
            facts.append(["aim: RF null within half a step of a3/b3", "met" if met else "missed"])
            if not met:
                problems.append(f"the RF null {optimum.fraction:.3f} lies {optimum.fraction - ratio:+.3f} "
                                f"steps from a3/b3 = {ratio:.3f}, beyond half a step")
            if code is not None:
                facts.append(["RF null less the trimmed code (steps)", f"{optimum.fraction - code:+.3f}"])
        else:
            facts.append(["aim: RF null within half a step of a3/b3", "not determined"])
            problems.append(f"the RF null between codes could not be read: {optimum.reason}")
        if code is not None:
            facts.append(["RF-optimal code equals the trimmed code", "yes" if optimum.code == code else "no"])
        page.table(["figure", "value"], facts)
        page.text("The aim compares the two nulls, each between codes. With a product linear in code,",
                  "the RF null lies within half a step of the trimmed code exactly when the trimmed code",
                  "is also the RF-optimal one.")
        if tuple(codes) != records.CODES:
            page.text(f"Only codes {', '.join(str(k) for k in codes)} were run here, so the least product is",
                      "the least among them.")
        page.text("The null between codes is the least magnitude of the product interpolated linearly",
                  "in code from the neighbours of the RF-optimal code. It is read only where the",
                  f"product's second difference there stays within {records.LINEARITY_MAX} of its slope,",
                  "which bounds the interpolation's error to 0.06 step.")
    failures_section(page, problems, 3)
    runs_section(page, jobs, 3)
    figures_section(page, jobs, 3)

    data = None
    measured = [(n, job.run.figures) for n, job in zip(codes, jobs) if job.run.status == "measured"]
    if corner == "tt" and tuple(codes) == records.CODES:
        data = {"run": f"{args.command or 'scripts/records.py code_sweep'}, {started}",
                "view": "extracted" if extracted else "schematic", "corner": "tt", "p_dbm": -25,
                "trim_code": None if code is None else int(code), "code": [n for n, _ in measured],
                "iip3_dbm": [f["iip3_dbm"] for _, f in measured]}
    return [f"{corner}: {problem}" for problem in problems], data


def code_sweep(args):
    page_path = args.page_path
    corners = chosen_corners(args, ["tt"])
    codes = tuple(args.codes) if args.codes else records.CODES
    jobs = {corner: [Job(RECORDS_CONFIG, f"two_tone_code{code}", corner, weight("record"), args.out)
                     for code in codes] for corner in corners}
    started = date()
    run_all([job for corner in corners for job in jobs[corner]], args.cores, args.reuse)
    ended = date()

    # sections of the corners not run now stay as the page has them
    order = limit_corners()
    kept = {}
    if page_path.is_file():
        try:
            kept = records.corner_sections(page_path.read_text(), {name: corner_text(name) for name in order})
        except RecordError as error:
            raise SystemExit(f"records: {page_path}: {error}") from None

    page = Page("Two-tone code sweep")
    page.text("This page is generated by `scripts/records.py` (`make code_sweep`). Each corner's",
              "section comes from the run it names, and rerunning the target at that corner renews",
              "the section while the other corners' stay as they are.")
    page.text("The two tones (2.440 and 2.460 GHz, -25 dBm available each) and the one-tone floor are",
              "run at each listed code on transistors, with the core from its extraction. The product",
              "is read at 20 MHz in the window the two-tone bench sets. The DC trim runs in each bench",
              "as in CI, and its code and a3/b3 stand beside the RF-optimal code, the code of the",
              "least product. The aim is an RF null within half a code step of the DC null a3/b3.")
    problems, data = [], None
    for corner in order:
        if corner in jobs:
            first, last = saved_dates(jobs[corner]) if args.reuse else (started, ended)
            found, corner_data = code_sweep_section(page, args, corner, codes, jobs[corner], first, last)
            problems += found
            data = corner_data or data
        elif corner in kept:
            page.lines += kept[corner]
    page.data = data
    return page, problems


def slope(args):
    jobs, page, problems, extracted, code, ratio = tt_record(
        args, [f"two_tone_minus{-power}dbm" for power in POWERS], "Two-tone slope at tt", "slope",
        "The two tones and the one-tone floor are run at the trimmed code on transistors at tt,",
              "with the core from its extraction, at -35, -30, -25 and -20 dBm available a tone. The",
              "fundamental (40 MHz) and the product (20 MHz) are fitted with straight lines against",
              "input power, and a slope ratio of 3 is expected. Only points whose product stands",
              "at least 20 dB above the floor at the same power enter the fit. The others are listed",
              "with their levels, and are refused by the bench.")

    page.heading("Results")
    rows, points = [], {}
    for power, job in zip(POWERS, jobs):
        figures = job.run.figures
        if job.run.status == "measured":
            points[float(power)] = (figures["fund_out_dbm"], figures["im3_out_dbm"])
        rows.append([power, show(figures.get("fund_out_dbm")), show(figures.get("im3_out_dbm")),
                     show(figures.get("floor_out_dbm")), show(figures.get("im3_dbc")),
                     show(figures.get("im3_floor_margin_db"), 3), show(figures.get("iip3_dbm")),
                     show(figures.get("run_code")), "yes" if float(power) in points else "no", job.run.status])
    page.table(["input (dBm)", "fundamental out (dBm)", "IM3 out (dBm)", "floor out (dBm)", "IM3 (dBc)",
                "floor margin (dB)", "IIP3 (dBm)", "code", "in the fit", "status"], rows)
    page.text(f"The DC trim picked code {show(code)} (a3/b3 = {show(ratio)}). Output levels are into the",
              "10 kohm differential load.")

    page.heading("Fitted slopes")
    try:
        slopes = records.fit_slopes(points)
    except RecordError as error:
        problems.append(f"no slope: {error}")
        page.text(f"No slope could be fitted: {error}.")
    else:
        page.table(["figure", "value"], [
            ["points in the fit (dBm)", ", ".join(f"{p:g}" for p in slopes.powers)],
            ["fundamental slope (dB/dB)", f"{slopes.fund.slope:.3f}"],
            ["IM3 slope (dB/dB)", f"{slopes.im3.slope:.3f}"],
            ["slope ratio (3 expected)", f"{slopes.ratio:.3f}"],
            ["IIP3 where the fitted lines cross (dBm)", f"{slopes.iip3_dbm:+.2f}"],
            ["worst residual of the IM3 line (dB)", f"{slopes.im3.worst_residual:.3f}"],
        ])
        if len(slopes.powers) < len(POWERS):
            page.text(f"Note that the fit holds {len(slopes.powers)} of the {len(POWERS)} powers.")
    kept = [(p, job.run.figures) for p, job in zip(POWERS, jobs) if float(p) in points]
    page.data = {"run": f"{args.command or 'scripts/records.py slope'}, {page.started}",
                 "view": "extracted" if extracted else "schematic", "corner": "tt",
                 "code": None if code is None else int(code),
                 "p_dbm": [p for p, _ in kept], "fund_dbm": [f["fund_out_dbm"] for _, f in kept],
                 "im3_dbm": [f["im3_out_dbm"] for _, f in kept],
                 "floor_dbm": [f["floor_out_dbm"] for _, f in kept]}
    failures_section(page, problems)
    runs_section(page, jobs)
    figures_section(page, jobs)
    return page, problems


def two_tone_corners(args):
    corners = chosen_corners(args, None)
    transistor = [Job(SIGNOFF_CONFIG, "two_tone", corner, weight("two_tone"), args.out) for corner in corners]
    model = [Job(SIGNOFF_CONFIG, "model", corner, weight("model"), args.out) for corner in corners]
    jobs = transistor + model
    started = date()
    run_all(jobs, args.cores, args.reuse)
    ended = date()
    if args.reuse:
        started, ended = saved_dates(jobs)

    page = Page("Two-tone IIP3 at the corners, transistors beside the model")
    page.text("This page is generated by `scripts/records.py` (`make two_tone_corners`) from the run",
              "below. Rerun the target to renew it.")
    page.text("CI's two-tone bench (trim, then -25 dBm a tone at the trimmed code and at CODE=0, with",
              "the one-tone floor) runs on transistors with the core from its extraction, at every",
              "corner of the locked limits. The model bench runs at the same corner, and its IIP3 at",
              "the trimmed code stands beside the transistor figure.")
    extracted = run_section(page, transistor, args.command, started, ended, [SIGNOFF_CONFIG], corners)
    problems = job_problems(jobs, extracted)
    if args.corner:
        problems.append(f"run at {', '.join(corners)} only, not at every corner")

    page.heading("Results")
    rows = []
    for number, corner in enumerate(corners):
        two = transistor[number].run
        mod = model[number].run
        iip3 = two.figures.get("iip3_trim_dbm")
        iip3_model = mod.figures.get("iip3_dbm")
        if mod.status == "measured" and iip3_model is None:
            problems.append(f"model at {corner} printed no iip3_dbm")
        difference = iip3_model - iip3 if iip3 is not None and iip3_model is not None else None
        model_status = "model bench not present" if mod.status == "no bench" else mod.status
        rows.append([corner_text(corner), show(two.figures.get("code")), show(iip3), show(two.figures.get("iip3_off_dbm")),
                     show(two.figures.get("iip3_gain_db")), show(two.figures.get("im3_floor_margin_db"), 3),
                     two.status, show(iip3_model), show(difference, 3), model_status])
    page.table(["corner", "code", "IIP3 trimmed (dBm)", "IIP3 CODE=0 (dBm)", "gain of the trim (dB)",
                "floor margin (dB)", "transistor run", "model IIP3 (dBm)", "model less transistor (dB)",
                "model run"], rows)
    failures_section(page, problems)
    runs_section(page, jobs)
    figures_section(page, jobs)
    return page, problems


def codes_list(text):
    try:
        codes = [int(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of codes") from None
    if any(code not in records.CODES for code in codes) or codes != sorted(set(codes)):
        raise argparse.ArgumentTypeError(f"{text!r}: codes must be distinct, ascending and in 0..7")
    return codes


# ---- IIP2 over mismatch samples

IIP2_SAMPLES = {"tt": 8, "ss_hot": 4}
IIP2_NEEDS = ("iip2_dbm", "iip2_bound", "code")


class SampleJob(Job):
    """One corner's mismatch samples in one `signoff sim` command, one sample at a time."""

    def __init__(self, config, bench, corner, samples, weight, out):
        super().__init__(config, bench, corner, weight, out)
        self.samples = samples
        self.argv[self.argv.index("--samples") + 1] = str(samples)
        self.runs = []

    def finish(self):
        stdout, _ = self.process.communicate()
        self.seconds = time.monotonic() - self.started
        self.out.mkdir(parents=True, exist_ok=True)
        (self.out / "signoff.out").write_text(stdout)
        (self.out / "signoff.rc").write_text(f"{self.process.returncode}\n")
        self.read(stdout)

    def read(self, stdout):
        self.stdout = stdout
        try:
            folders = records.sample_folders(self.out / "spec", self.bench, self.corner)
        except RecordError as error:
            folders = {}
            self.problem = str(error)
        else:
            self.problem = ""
        self.runs = []
        for number in range(1, self.samples + 1):
            log = folders[number] / "command.log" if number in folders else None
            text = log.read_text(errors="replace") if log is not None and log.is_file() else None
            try:
                run = records.read_sample(self.bench, self.corner, number, text, IIP2_NEEDS)
            except RecordError as error:
                run = records.Run(self.bench, f"{self.corner} sample {number}", "failed", {},
                                  f"unreadable log: {error}")
            self.runs.append(run)
        failed = [run for run in self.runs if run.status != "measured"]
        reason = self.problem or "; ".join(f"{run.corner}: {run.reason}" for run in failed)
        self.run = records.Run(self.bench, self.corner, "failed" if failed or self.problem else "measured",
                               {}, reason)


def iip2(args):
    corners = list(IIP2_SAMPLES)
    jobs = [SampleJob(RECORDS_CONFIG, "iip2", corner, count, WEIGHTS["record"], args.out)
            for corner, count in IIP2_SAMPLES.items()]
    started = date()
    if args.reuse:
        for job in jobs:
            saved = job.out / "signoff.out"
            if not saved.is_file():
                raise RecordError(f"{saved}: no saved run to read")
            first = min(path.stat().st_mtime for path in job.out.rglob("*") if path.is_file())
            job.seconds = saved.stat().st_mtime - first
            job.read(saved.read_text(errors="replace"))
            say(f"read iip2 at {job.corner} from {saved}: {job.run.status}")
        started, ended = saved_dates(jobs)
    else:
        run_all(jobs, args.cores)
        ended = date()

    page = Page("IIP2 over mismatch samples")
    page.text("This page is generated by `scripts/records.py` (`make iip2`) from the run below.",
              "Rerun the target to renew it.")
    page.text("Each sample is one fixed-seed mismatch draw (seeds 1 to N) on transistors, with the core",
              "from its extraction. The DC trim runs first, as in CI. Two tones of -15 dBm available",
              "at 2.460 and 2.500 GHz give IF tones at 60 and 100 MHz and their second-order beat at",
              "40 MHz, read in a 50 ns window from 100 ns. The 2.460 GHz tone alone, in the same",
              "sample, gives the numerical floor at 40 MHz. IIP2 is P_avail + P(60 MHz) - P(40 MHz).",
              "A product less than 20 dB above the floor is not read. Such a sample gives the bound",
              "that the floor proves, IIP2 ≥ P_avail + P(60 MHz) - floor - 20 dB, marked ≥.")
    extracted = run_section(page, jobs, args.command, started, ended, [RECORDS_CONFIG], corners)
    problems = job_problems(jobs, extracted)

    page.heading("Summary")
    rows = []
    for job in jobs:
        samples = [(run.figures["iip2_dbm"], run.figures["iip2_bound"] != 0)
                   for run in job.runs if run.status == "measured"]
        if not samples:
            problems.append(f"iip2 at {job.corner}: no sample measured")
            rows.append([corner_text(job.corner), f"0 of {job.samples}", "—", "—"])
            continue
        least = measure.least(samples)
        middle = measure.median(samples)
        rows.append([corner_text(job.corner), f"{len(samples)} of {job.samples}",
                     ("≥ " if least[1] else "") + f"{least[0]:+.1f}",
                     ("≥ " if middle[1] else "") + f"{middle[0]:+.1f}"])
    page.table(["corner", "samples measured", "least IIP2 (dBm)", "median IIP2 (dBm)"], rows)
    page.text("A least or median marked ≥ is a bound, because a bound sample lies at or below",
              "its rank. The specification sets no IIP2 limit, so these figures gate nothing.")

    page.heading("Samples")
    rows = []
    for job in jobs:
        for number, run in enumerate(job.runs, 1):
            figures = run.figures
            bound = figures.get("iip2_bound")
            value = figures.get("iip2_dbm")
            rows.append([job.corner, number, show(figures.get("code")),
                         "—" if value is None else ("≥ " if bound else "") + f"{value:+.2f}",
                         show(figures.get("im2_dbc")), show(figures.get("floor_dbc")),
                         show(figures.get("im2_floor_margin_db"), 3), show(figures.get("fund_out_dbm")),
                         run.status + (f": {run.reason}" if run.reason else "")])
    page.table(["corner", "sample (seed)", "code", "IIP2 (dBm)", "IM2 (dBc)", "floor (dBc)",
                "IM2 above the floor (dB)", "60 MHz out (dBm)", "status"], rows)
    page.text("Output levels are into the 10 kohm differential load. IM2 and the floor are referred to",
              "the 60 MHz tone of their own run.")
    failures_section(page, problems)
    runs_section(page, jobs)
    return page, problems


TARGETS = {"code_sweep": code_sweep, "slope": slope, "two_tone_corners": two_tone_corners}
TARGETS["iip2"] = iip2


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a two-tone record through signoff sim and write its page.")
    parser.add_argument("target", choices=sorted(TARGETS))
    parser.add_argument("--out", default="build/records", help="folder of the runs (one folder a run)")
    parser.add_argument("--page", help="page to write (default doc/records/TARGET.md)")
    parser.add_argument("--cores", type=int, default=None,
                        help=f"ngspice processes at once (default CLOVANE_NGSPICE, else {NGSPICE_MAX})")
    parser.add_argument("--command", default="", help="the command that started this record, for its page")
    parser.add_argument("--corner", type=lambda text: text.split(","),
                        help="code_sweep and two_tone_corners: these corners only (code_sweep: tt by default)")
    parser.add_argument("--codes", type=codes_list, help="code_sweep: these codes only, for example 4,5,6")
    parser.add_argument("--reuse", action="store_true",
                        help="read the finished runs in --out instead of running them")
    args = parser.parse_args(argv)
    if args.cores is None:
        args.cores = ngspice_limit() or NGSPICE_MAX
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    args.out = str(ROOT / args.out / args.target)
    args.command = args.command or shlex.join(["python3", "scripts/records.py", *sys.argv[1:]])
    page_path = Path(args.page) if args.page else ROOT / "doc" / "records" / f"{args.target}.md"
    args.page_path = page_path
    if args.codes and args.target != "code_sweep":
        parser.error("--codes is for code_sweep only")

    say(f"{args.target}: runs in {args.out}, at most {args.cores} ngspice at once")
    page, problems = TARGETS[args.target](args)
    page.write(page_path)
    say(f"wrote {page_path}")
    data = getattr(page, "data", None)
    if data is not None:
        page_path.with_suffix(".json").write_text(json.dumps(data, indent=1) + "\n")
        say(f"wrote {page_path.with_suffix('.json')}")
    for problem in problems:
        say(f"failed: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
