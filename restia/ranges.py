"""Which sizes the layout generator draws clean: one variable of a sizes file moved at a time, each case built
in a copy of the tree and run through signoff's drc, lvs and pex."""
import csv
import io
import json
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from restia import sizes as sizes_file

SIZES = Path("design/tia10/sizes.toml")
CONFIG = "signoff/tia10.toml"
CELL = "tia10"
CHECKS = ("drc", "lvs", "pex")
MAKE_TARGETS = ("schematic", "layout", "lef")

# each variable as restia moves it: the channel length and the unit widths are one value for every stage
UNIT = sizes_file.STAGES
VARIABLES = {
    "l": ([(stage, "l") for stage in UNIT], (0.13, 0.25, 0.5, 1.0, 2.0)),
    "nmos_w": ([(stage, "nmos_w") for stage in UNIT], (1.0, 2.0, 4.0)),
    "pmos_w": ([(stage, "pmos_w") for stage in UNIT], (1.0, 2.0, 4.0)),
    "diode_w": ([(stage, "diode_w") for stage in UNIT], (1.0, 2.0, 4.0)),
    "stage1.fingers": ([("stage1", "fingers")], (4, 8, 12, 16, 20, 24, 32, 40, 48)),
    "replica.fingers": ([("replica", "fingers")], (1, 2, 4, 6)),
    "stage2.fingers": ([("stage2", "fingers")], (1, 2, 3, 4, 6, 8)),
    "stage3.fingers": ([("stage3", "fingers")], (1, 2, 3, 4, 6, 8)),
    "rf.segments": ([("rf", "segments")], (1, 2, 4, 6, 8, 12, 16, 24)),
    "rf.w": ([("rf", "w")], (0.5, 1.0, 2.0, 4.0)),
    "rf.l": ([("rf", "l")], (2.0, 5.0, 13.0, 20.0, 40.0, 60.0)),
    "c side": ([("c", "w"), ("c", "l")], (1.0, 1.14, 1.5, 1.9, 2.0, 4.42, 10.0, 20.0, 30.0)),
    "cf side": ([("cf", "w"), ("cf", "l")], (1.0, 1.14, 1.5, 1.9, 2.0, 3.0, 7.16, 12.0, 20.0, 30.0)),
}

# several variables at their ends at once, where one part of the floorplan sets the room of another: the
# arrays' height that C must fit under, rf's length that Cf hangs from
LEAST_ARRAYS = {"l": 0.13, "nmos_w": 1.0, "pmos_w": 1.0, "diode_w": 1.0, "stage1.fingers": 4,
                "replica.fingers": 1, "stage2.fingers": 1, "stage3.fingers": 1}
GREATEST_ARRAYS = {"l": 2.0, "nmos_w": 4.0, "pmos_w": 4.0, "diode_w": 4.0, "stage1.fingers": 48,
                   "replica.fingers": 6, "stage2.fingers": 8, "stage3.fingers": 8}
JOINT = {
    "least arrays, C 10": LEAST_ARRAYS | {"c side": 10.0},
    "least arrays, C 12": LEAST_ARRAYS | {"c side": 12.0},
    "least arrays, C 14": LEAST_ARRAYS | {"c side": 14.0},
    "least arrays, C 16": LEAST_ARRAYS | {"c side": 16.0},
    "least arrays, C 18": LEAST_ARRAYS | {"c side": 18.0},
    "least arrays, C and Cf 20": LEAST_ARRAYS | {"c side": 20.0, "cf side": 20.0},
    "least of all": LEAST_ARRAYS | {"rf.segments": 1, "rf.w": 0.5, "rf.l": 2.0, "c side": 2.0, "cf side": 2.0},
    "greatest of all": GREATEST_ARRAYS | {"rf.segments": 24, "rf.w": 4.0, "rf.l": 60.0, "c side": 20.0,
                                          "cf side": 20.0},
    "short rf, Cf 20": {"rf.segments": 1, "rf.l": 2.0, "cf side": 20.0},
    "short rf in 24, Cf 20": {"rf.segments": 24, "rf.l": 2.0, "cf side": 20.0},
}


class RangesError(Exception):
    pass


@dataclass
class Case:
    name: str
    variable: str
    value: object
    data: dict
    refused: str = ""


@dataclass
class Result:
    case: Case
    built: bool = False
    make_error: str = ""
    checks: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)
    area_um2: float | None = None
    seconds: float = 0.0
    pattern: str = ""

    @property
    def clean(self):
        return self.built and all(self.checks.get(check) == "pass" for check in ("drc", "lvs"))


# the cases

def read_base(path):
    try:
        sizes_file.read(path)
        return tomllib.loads(Path(path).read_text())
    except (sizes_file.SizesError, OSError, tomllib.TOMLDecodeError) as error:
        raise RangesError(f"{path}: {error}")


def value_text(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def cases(base, variables=VARIABLES, joint=JOINT):
    """Today's sizes, one case for every value of every variable that differs from today's, then the joint
    cases."""
    found = [Case("base", "today", "", base)]
    for variable, (places, values) in variables.items():
        now = {base[group][key] for group, key in places}
        for value in values:
            if len(now) == 1 and value in now:
                continue
            data = {group: dict(table) for group, table in base.items()}
            for group, key in places:
                data[group][key] = value
            name = re.sub(r"[^a-z0-9]+", "_", f"{variable} {value_text(value)}".lower()).strip("_")
            found.append(Case(name, variable, value, data))
    for label, moved in joint.items():
        data = {group: dict(table) for group, table in base.items()}
        for variable, value in moved.items():
            for group, key in variables[variable][0]:
                data[group][key] = value
        text = ", ".join(f"{variable} {value_text(value)}" for variable, value in moved.items())
        found.append(Case(re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_"), "joint", text, data))
    return found


def toml_text(data):
    lines = []
    for group in sizes_file.GROUPS:
        lines.append(f"[{group}]")
        for key, value in data[group].items():
            lines.append(f"{key} = {value!r}")
        lines.append("")
    return "\n".join(lines)


def refusal(case, folder):
    """sizes.py's own reason to refuse a case, or "" when it reads."""
    path = Path(folder) / "sizes.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(toml_text(case.data))
    try:
        sizes_file.read(path)
    except sizes_file.SizesError as error:
        return str(error).replace(f"{path}: ", "")
    return ""


# one case in its own copy of the tree

def copy_tree(root, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(root), "archive", "HEAD"], capture_output=True)
    if archive.returncode != 0:
        raise RangesError(f"git archive HEAD in {root}: {archive.stderr.decode(errors='replace').strip()}")
    unpack = subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, capture_output=True)
    if unpack.returncode != 0:
        raise RangesError(f"tar into {folder}: {unpack.stderr.decode(errors='replace').strip()}")

    # the environment is shared by links, one a entry, and the requirements are made older than its stamp so
    # that make leaves it alone
    venv = root / ".venv"
    if not venv.is_dir():
        raise RangesError(f"{venv} is missing; make setup in {root} first")
    (folder / ".venv").mkdir()
    for entry in venv.iterdir():
        (folder / ".venv" / entry.name).symlink_to(entry.resolve())
    os.utime(folder / "requirements.txt", (946684800, 946684800))


def make_error(log):
    """The lines of a make log that say why it stopped."""
    said = [line.strip() for line in log.splitlines()
            if re.match(r"\s*(tia10\.tcl|tia10_views|layout|lef|setup):", line)
            or "Error" in line or re.match(r"make(\[\d+\])?: \*\*\*", line) or "Traceback" in line]
    return " / ".join(dict.fromkeys(said)) or "make stopped with no message"


def read_report(path, checks=CHECKS, cell=CELL):
    """Status of each check, the text of every failed item and the area, from signoff's report.json."""
    try:
        report = json.loads(Path(path).read_text())
        ran = report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RangesError(f"{path}: no report of signoff's checks ({error})")
    statuses, failures = {}, {}
    for check in checks:
        if check not in ran or "status" not in ran[check]:
            raise RangesError(f"{path}: check {check} did not run")
        statuses[check] = ran[check]["status"]
        failed = [f"{item.get('name', '')}: {item.get('text', '')}" for item in ran[check].get("items", [])
                  if item.get("status") != "pass"]
        if statuses[check] != "pass" and not failed:
            failed = [f"{check} is {statuses[check]} with no failed item"]
        if failed:
            failures[check] = failed
    area = report.get("figures", {}).get(f"{cell}.area_um2")
    return statuses, failures, area


def run_case(case, root, folder):
    started = time.monotonic()
    result = Result(case)
    copy_tree(root, folder)
    (folder / SIZES).write_text(toml_text(case.data))

    # the case's make is a make of its own, not a sub-make of make layout-ranges
    alone = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    made = subprocess.run(["make", *MAKE_TARGETS], cwd=folder, capture_output=True, text=True, env=alone)
    log = made.stdout + made.stderr
    (folder / "make.log").write_text(log)
    patterns = re.findall(r"^tia10: (stage one and replica: .*)$", log, re.MULTILINE)
    result.pattern = patterns[0] if patterns else ""
    if made.returncode != 0:
        result.make_error = make_error(log)
        result.seconds = time.monotonic() - started
        return result
    result.built = True

    checked = subprocess.run(["signoff", "run", CONFIG, "--only", ",".join(CHECKS)], cwd=folder,
                             capture_output=True, text=True)
    (folder / "signoff.log").write_text(checked.stdout + checked.stderr)
    try:
        result.checks, result.failures, result.area_um2 = read_report(folder / "build/signoff" / CELL / "report.json")
    except RangesError as error:
        result.checks = {check: "error" for check in CHECKS}
        result.failures = {"signoff": [f"exit {checked.returncode}, {error}"]}
    result.seconds = time.monotonic() - started
    return result


def run(cases_to_run, root, work, jobs=2):
    root, work = Path(root).resolve(), Path(work).resolve()
    ready, results = [], {}
    for case in cases_to_run:
        case.refused = refusal(case, work / "sizes" / case.name)
        if not case.refused:
            ready.append(case)
    with ThreadPoolExecutor(jobs) as pool:
        for result in pool.map(lambda case: run_case(case, root, work / case.name), ready):
            results[result.case.name] = result
            print(f"{result.case.name}: {summary(result)} in {result.seconds:.0f} s", flush=True)
    return [results.get(case.name, Result(case)) for case in cases_to_run]


# the report

def summary(result):
    if result.case.refused:
        return "refused by sizes.py"
    if not result.built:
        return "not built"
    return "clean" if result.clean else "not clean"


def findings(result):
    if result.case.refused:
        return result.case.refused
    if not result.built:
        return result.make_error
    return "; ".join(f"{check}: {' / '.join(texts)}" for check, texts in result.failures.items())


def brief(result):
    """The findings in short: DRC's rules with their counts, and the first clause of every other failure."""
    if result.case.refused or not result.built:
        return findings(result)
    parts = []
    for check, texts in result.failures.items():
        if check == "drc":
            rules = []
            for text in texts:
                name, _, said = text.partition(": ")
                count = re.search(r"(\d+) of '", said)
                rule = name.split("/", 1)[-1]
                rules.append(f"{rule} ({count.group(1)})" if count else rule)
            parts.append("DRC " + ", ".join(rules))
        else:
            parts.append(f"{check.upper()} " + " / ".join(text.split(";")[0] for text in texts))
    return "; ".join(parts)


def yes_no(result, check):
    if result.case.refused or not result.built:
        return "-"
    return {"pass": "yes", "fail": "no"}.get(result.checks.get(check, ""), result.checks.get(check, "") or "-")


def columns(result):
    case = result.case
    return [case.name, case.variable, value_text(case.value), summary(result),
            "yes" if result.built else "no", yes_no(result, "drc"), yes_no(result, "lvs"), yes_no(result, "pex"),
            "" if result.area_um2 is None else f"{result.area_um2:.1f}", f"{result.seconds:.0f}", findings(result)]


HEADER = ["case", "variable", "value", "verdict", "built", "drc_clean", "lvs_match", "pex", "area_um2", "seconds",
          "findings"]


def csv_text(results, heading):
    buffer = io.StringIO()
    buffer.write(f"# {heading}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(HEADER)
    for result in results:
        writer.writerow(columns(result))
    return buffer.getvalue()


def reach(results):
    """Per variable, the values drawn clean and the values not, in the order of the cases."""
    found = {}
    for result in results:
        if result.case.variable == "today":
            continue
        clean, other = found.setdefault(result.case.variable, ([], []))
        joint = result.case.variable == "joint"
        (clean if result.clean else other).append(result.case.name if joint else value_text(result.case.value))
    return found


def report_text(results, command, stamp, seconds, jobs, base):
    clean = sum(result.clean for result in results)
    lines = [
        "# Layout ranges of tia10",
        "",
        f"Written by `{command}` (restia/ranges.py), {stamp}. Each case is today's {base} with one variable "
        "moved, the channel length and the unit's finger widths in every stage at once. It is built in a copy "
        "of the committed tree of its own (`make schematic layout lef`) and run through "
        f"`signoff run {CONFIG} --only {','.join(CHECKS)}`. A case is clean when it is built and DRC and LVS pass. "
        f"{clean} of {len(results)} cases are clean, run {jobs} at a time in {seconds / 60:.1f} min. "
        "The area is the one that signoff's LVS check gives. Every figure is in cases.csv.",
        "",
        "| variable | clean | not clean |",
        "|---|---|---|",
    ]
    for variable, (good, bad) in reach(results).items():
        lines.append(f"| {variable} | {', '.join(good) or '-'} | {', '.join(bad) or '-'} |")
    lines += ["", "| case | value | built | DRC clean | LVS match | area um2 | findings |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        row = columns(result)
        value = "joint" if result.case.variable == "joint" else row[2] or "-"
        finding = brief(result).replace("|", "\\|")
        lines.append(f"| {row[0]} | {value} | {row[4]} | {row[5]} | {row[6]} | {row[8] or '-'} | {finding} |")
    joint = [result.case for result in results if result.case.variable == "joint"]
    if joint:
        lines += ["", "The joint cases move several variables at once from today's sizes.", "",
                  "| case | sizes |", "|---|---|"]
        lines += [f"| {case.name} | {case.value} |" for case in joint]
    return "\n".join(lines) + "\n"


def write(results, out, command, stamp, seconds, jobs, base):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "cases.csv").write_text(csv_text(results, f"written by {command} (restia/ranges.py), {stamp}"))
    (out / "report.md").write_text(report_text(results, command, stamp, seconds, jobs, base))
    return out / "report.md", out / "cases.csv"
