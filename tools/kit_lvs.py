import argparse
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

TIME_LIMIT = 300

LOG_MATCH = "Congratulations! Netlists match."
LOG_MISMATCH = "Netlists don't match"

# lvsdb status keys, short and long form
STATUS = {"1": "match", "match": "match", "W": "warning", "warning": "warning",
          "0": "mismatch", "mismatch": "mismatch", "X": "nomatch", "nomatch": "nomatch",
          "S": "skipped", "skipped": "skipped"}
PASSING = ("match", "warning")
ITEMS = {"N": "nets", "net": "nets", "P": "pins", "pin": "pins", "D": "devices", "device": "devices",
         "X": "subcircuits", "circuit": "subcircuits"}

POLY_RESISTORS = ("rppd", "rsil", "rhigh")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
TOKEN = re.compile(r"""\s+|,|\#[^\n]*|([^\s(),'"\#]+)\(|([^\s(),'"\#]+)|('(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*")|(\()|(\))""")


class CheckError(Exception):
    pass


def check_inputs(gds, netlist, top_cell):
    if not gds.is_file():
        raise CheckError(f"no GDS at {gds}")
    if gds.stat().st_size == 0:
        raise CheckError(f"{gds} is empty")
    if not netlist.is_file():
        raise CheckError(f"no netlist at {netlist}")
    if netlist.stat().st_size == 0:
        raise CheckError(f"{netlist} is empty")
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {netlist} ({error})")
    check_netlist(text, top_cell, netlist)


def check_netlist(text, top_cell, name="netlist"):
    # continuation lines join their card first
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    if not any(re.match(rf"\.subckt\s+{re.escape(top_cell)}(\s|$)", card, re.IGNORECASE) for card in cards):
        raise CheckError(f"{name} has no .subckt {top_cell}")

    # the deck's reader takes a poly resistor's value only as a number
    for card in cards:
        fields = card.split()
        if not fields or fields[0][0] not in "Rr":
            continue
        models = [field.strip("$[]").lower() for field in fields]
        if any(model in POLY_RESISTORS for model in models):
            if len(fields) < 4 or not NUMBER.match(fields[3]):
                value = fields[3] if len(fields) > 3 else "nothing"
                raise CheckError(f"{name}: {fields[0]} has {value!r} where the deck needs a number of ohms")


def read_log(text):
    """True where the deck's log says the netlists match, False where it says they do not."""
    matched = LOG_MATCH in text
    mismatched = LOG_MISMATCH in text
    if matched and mismatched:
        raise CheckError("log says both that the netlists match and that they don't")
    if not matched and not mismatched:
        raise CheckError("log holds no verdict")
    return matched


def parse_lvsdb(text):
    """The lvsdb as nested (key, children) pairs; a bracket without a key has the key ''."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#%lvsdb-klayout"):
        raise CheckError("report does not start with #%lvsdb-klayout")

    root = ("", [])
    stack = [root]
    position = 0
    while position < len(text):
        token = TOKEN.match(text, position)
        if token is None:
            raise CheckError(f"report has an unreadable token at character {position}")
        position = token.end()
        key, word, quoted, opening, closing = token.groups()
        if key is not None or opening is not None:
            node = (key or "", [])
            stack[-1][1].append(node)
            stack.append(node)
        elif closing is not None:
            if len(stack) == 1:
                raise CheckError(f"report closes a bracket it never opened at character {position}")
            stack.pop()
        elif word is not None or quoted is not None:
            stack[-1][1].append(word if word is not None else quoted)
    if len(stack) > 1:
        raise CheckError(f"report ends inside {stack[-1][0] or 'a bracket'}(, so it is cut short")
    return root[1]


def status_of(node):
    children = node[1]
    if len(children) < 3 or not isinstance(children[2], str) or children[2] not in STATUS:
        return None
    return STATUS[children[2]]


def is_name(child):
    return isinstance(child, str) or child == ("", [])


def name_of(child):
    return child if isinstance(child, str) else "()"


def read_lvsdb(text, top_cell):
    """Verdict of a KLayout lvsdb: whether every circuit pair matches, and a summary of the top cell's pair."""
    sections = [node for node in parse_lvsdb(text) if isinstance(node, tuple) and node[0] in ("Z", "xref")]
    if not sections:
        raise CheckError("report has no cross-reference section")
    pairs = [node for node in sections[-1][1] if isinstance(node, tuple) and node[0] in ("X", "circuit")]
    if not pairs:
        raise CheckError("report cross-references no circuits")

    statuses = {}
    for pair in pairs:
        names = pair[1][:2]
        if len(names) < 2 or not all(is_name(name) for name in names):
            raise CheckError(f"report has a circuit pair with fewer than two names ({pair[0]}(...))")
        label = f"{name_of(names[0])} against {name_of(names[1])}"
        status = status_of(pair)
        if status is None:
            raise CheckError(f"report gives no status for {label}")
        statuses[label] = (status, pair)

    top = [label for label in statuses if label.split()[0] == top_cell]
    if not top:
        raise CheckError(f"report has no circuit pair for {top_cell}")

    failed = [label for label, (status, _) in statuses.items() if status not in PASSING]
    if not failed:
        warned = any(status == "warning" for status, _ in statuses.values())
        return True, "with warnings" if warned else ""

    status, pair = statuses[failed[0]]
    counts = {}
    for section in pair[1]:
        if not (isinstance(section, tuple) and section[0] in ("Z", "xref")):
            continue
        for item in section[1]:
            if isinstance(item, tuple) and item[0] in ITEMS and status_of(item) not in PASSING:
                kind = ITEMS[item[0]]
                counts[kind] = counts.get(kind, 0) + 1
    unmatched = ", ".join(f"{kind} {count}" for kind, count in counts.items())
    summary = f"{failed[0]}: {status}" + (f" (unmatched {unmatched})" if unmatched else "")
    if len(failed) > 1:
        summary += f", and {len(failed) - 1} more circuits"
    return False, summary


def run_deck(gds, netlist, top_cell, run_dir, time_limit):
    runner = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    if not runner.is_file():
        raise CheckError(f"no LVS runner at {runner}")

    # run_lvs.py names its outputs after the layout up to its first dot
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = gds.name.split(".")[0]
    report = run_dir / f"{stem}.lvsdb"
    deck_log = run_dir / f"{stem}.log"
    log = run_dir / "run_lvs.out"

    # outputs of an earlier run must never be read as this one
    for old in [report, deck_log, run_dir / f"{stem}_extracted.cir", *run_dir.glob("lvs_run_*.log")]:
        old.unlink(missing_ok=True)

    command = [sys.executable, str(runner), f"--layout={gds.resolve()}", f"--netlist={netlist.resolve()}",
               f"--topcell={top_cell}", f"--run_dir={run_dir.resolve()}"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=time_limit)
        except subprocess.TimeoutExpired:
            # run_lvs.py starts klayout through a shell, so the whole group goes
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CheckError(f"run_lvs.py did not finish within {time_limit:g} s, see {log}")
    seconds = time.monotonic() - start

    if status != 0:
        errors = [line.split("ERROR:", 1)[1].strip() for line in log.read_text(errors="replace").splitlines()
                  if "ERROR:" in line]
        reason = f" ({errors[0]})" if errors else ""
        raise CheckError(f"run_lvs.py exited with {status}{reason}, see {log}")
    if not deck_log.is_file():
        raise CheckError(f"run_lvs.py wrote no {deck_log}, see {log}")
    try:
        logged = read_log(deck_log.read_text(errors="replace"))
    except CheckError as error:
        raise CheckError(f"{deck_log}: {error}")
    if not report.is_file():
        raise CheckError(f"run_lvs.py wrote no {report}, see {log}")
    try:
        matched, summary = read_lvsdb(report.read_text(errors="replace"), top_cell)
    except CheckError as error:
        raise CheckError(f"{report}: {error}")
    if matched != logged:
        raise CheckError(f"{deck_log} says the netlists {'match' if logged else 'differ'}, "
                         f"but {report} says {'they match' if matched else summary}")
    return matched, summary, report, seconds


def main():
    parser = argparse.ArgumentParser(description="Runs the kit's KLayout LVS deck on a GDS and a CDL netlist.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top-cell", required=True)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--time-limit", type=float, default=TIME_LIMIT, help="seconds, a longer run fails")
    arguments = parser.parse_args()

    try:
        check_inputs(arguments.gds, arguments.netlist, arguments.top_cell)
        matched, summary, report, seconds = run_deck(arguments.gds, arguments.netlist, arguments.top_cell,
                                                     arguments.run_dir, arguments.time_limit)
    except (CheckError, OSError) as error:
        print(f"KIT LVS FAIL: {error}")
        return 2

    if not matched:
        print(f"KIT LVS FAIL: {summary}, see {report} (deck {seconds:.1f} s)")
        return 1
    note = f" {summary}" if summary else ""
    print(f"KIT LVS PASS {arguments.top_cell} matches {arguments.netlist}{note} (deck {seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
