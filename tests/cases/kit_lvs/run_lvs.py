import os
import sys
import time
from pathlib import Path

# stands in for the kit's run_lvs.py; STUB_RUN picks what it leaves behind
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
run_dir = Path(options["run_dir"])
run_dir.mkdir(parents=True, exist_ok=True)
stem = Path(options["layout"]).name.split(".")[0]
top = options["topcell"]
mode = os.environ.get("STUB_RUN", "no verdict")

MATCH = "INFO : Congratulations! Netlists match.\n"
MISMATCH = "ERROR : Netlists don't match\n"

# log and lvsdb status of each mode that finishes, None where it leaves no such file
MODES = {
    "no verdict": ("Starting SG13G2 LVS Comparison in strict port mode.\n", None),
    "no report": (MATCH, None),
    "silent": (None, None),
    "disagree": (MATCH, "X"),
    "differ": (MISMATCH, "1"),
    "match": (MATCH, "1"),
    "warning": (MATCH, "W"),
    "mismatch": (MISMATCH, "X"),
}

if mode == "sleep":
    time.sleep(60)
if mode == "crash":
    print("ERROR: RuntimeError: stub crash in Executable::execute")
    print("ERROR: a second error after the first")
    sys.exit(3)

# the passing and failing modes take half a second, which the checker's timing must show
if mode in ("match", "warning", "mismatch"):
    time.sleep(0.5)

log, status = MODES[mode]
if log is not None:
    (run_dir / f"{stem}.log").write_text(log)
if status is not None:
    nets = "  Z(\n   N(3 () 0)\n  )\n" if mode == "mismatch" else ""
    (run_dir / f"{stem}.lvsdb").write_text(f"#%lvsdb-klayout\nZ(\n X({top} {top.upper()} {status}\n{nets} )\n)\n")
