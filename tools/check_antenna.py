import argparse
import os
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TIME_LIMIT = 1800

# categories written by the kit's antenna deck, in its order
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"]
         + [f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"]
         + [f"Ant.{rule}_{via}" for via in VIAS for rule in "df"]
         + ["Ant.g", "Ant.h", "Ant.i"])


class CheckError(Exception):
    pass


def read_report(text, top_cell=None):
    """Violations per category of a KLayout report database, in the report's category order."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise CheckError(f"report is not readable XML ({error})")
    if root.tag != "report-database":
        raise CheckError(f"report starts with <{root.tag}>, not <report-database>")

    if top_cell is not None and (root.findtext("top-cell") or "").strip() != top_cell:
        raise CheckError(f"report is for top cell {root.findtext('top-cell')!r}, not {top_cell!r}")

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise CheckError("report has no <categories> or no <items> section")

    # rules
    descriptions = {}
    for category in categories:
        name = (category.findtext("name") or "").strip()
        if category.tag != "category" or not name:
            raise CheckError(f"report has a category entry without a name (<{category.tag}>)")
        descriptions[name] = (category.findtext("description") or "").strip()
    missing = [rule for rule in RULES if rule not in descriptions]
    if missing:
        raise CheckError(f"report lacks {len(missing)} of the deck's rules ({', '.join(missing[:4])} ...)")

    # violations
    counts = dict.fromkeys(descriptions, 0)
    for item in items:
        if item.tag != "item":
            raise CheckError(f"report has <{item.tag}> among its items")
        name = (item.findtext("category") or "").strip()
        # names holding a dot are quoted in item paths
        if len(name) > 1 and name[0] == name[-1] == "'":
            name = name[1:-1]
        if name not in counts:
            raise CheckError(f"report has a violation of unknown rule {name!r}")
        # an item without the element counts once, as in KLayout; an empty one is garbled
        multiplicity = item.findtext("multiplicity")
        multiplicity = "1" if multiplicity is None else multiplicity.strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise CheckError(f"report has a multiplicity of {multiplicity!r} on {name}")
        counts[name] += int(multiplicity)

    return counts, descriptions


def check_layout(gds, top_cell):
    if not gds.is_file():
        raise CheckError(f"no GDS at {gds}")
    if gds.stat().st_size == 0:
        raise CheckError(f"{gds} is empty")

    try:
        import klayout.db as db
    except ImportError:
        raise CheckError(f"{sys.executable} has no klayout module, run this under $PYTHON_EXE")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"KLayout cannot read {gds} ({error})")

    top_cells = [cell.name for cell in layout.top_cells()]
    if top_cell not in top_cells:
        raise CheckError(f"{gds} has no top cell {top_cell} (top cells: {', '.join(top_cells) or 'none'})")


def run_deck(gds, top_cell, run_dir, time_limit):
    runner = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not runner.is_file():
        raise CheckError(f"no antenna runner at {runner}")

    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{gds.resolve().stem}_{top_cell}_antenna.lyrdb"
    log = run_dir / "run_drc.log"

    # a report left from an earlier run must never be read as this one
    report.unlink(missing_ok=True)

    command = [sys.executable, str(runner), f"--path={gds}", f"--topcell={top_cell}", "--antenna_only",
               "--mp=1", "--density_thr=1", f"--run_dir={run_dir.resolve()}"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=time_limit)
        except subprocess.TimeoutExpired:
            # run_drc.py starts klayout through a shell, so the whole group goes
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CheckError(f"run_drc.py did not finish within {time_limit:g} s, see {log}")

    if not report.is_file():
        raise CheckError(f"run_drc.py exited with {status} and wrote no {report}, see {log}")
    counts, descriptions = read_report(report.read_bytes(), top_cell)
    if status != 0 and not any(counts.values()):
        raise CheckError(f"run_drc.py exited with {status} but its report holds no violation, see {log}")
    return counts, descriptions


def main():
    parser = argparse.ArgumentParser(description="Runs the kit's KLayout antenna deck on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top-cell", required=True)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--time-limit", type=float, default=TIME_LIMIT, help="seconds, a longer run fails")
    arguments = parser.parse_args()

    try:
        check_layout(arguments.gds, arguments.top_cell)
        counts, descriptions = run_deck(arguments.gds, arguments.top_cell, arguments.run_dir, arguments.time_limit)
    except (CheckError, OSError) as error:
        print(f"ANTENNA FAIL: {error}")
        return 2

    violated = [rule for rule, count in counts.items() if count]
    for rule in violated:
        print(f"{rule:<16} {counts[rule]:>5}  {descriptions[rule]}")
    total = sum(counts.values())
    if total:
        print(f"ANTENNA FAIL {total} violations of {len(violated)} rules")
        return 1
    print(f"ANTENNA PASS 0 violations of {len(counts)} rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
