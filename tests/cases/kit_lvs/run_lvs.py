import os
import sys
import time
from pathlib import Path

# stands in for the kit's run_lvs.py; STUB_RUN picks what it leaves behind
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
run_dir = Path(options["run_dir"])
run_dir.mkdir(parents=True, exist_ok=True)
stem = Path(options["layout"]).name.split(".")[0]
mode = os.environ.get("STUB_RUN", "no verdict")

if mode == "sleep":
    time.sleep(60)
if mode == "crash":
    print("ERROR: RuntimeError: stub crash in Executable::execute")
    sys.exit(3)

log = run_dir / f"{stem}.log"
if mode == "no verdict":
    log.write_text("Starting SG13G2 LVS Comparison in strict port mode.\n")
else:
    log.write_text("INFO : Congratulations! Netlists match.\n")
if mode == "disagree":
    (run_dir / f"{stem}.lvsdb").write_text(f"#%lvsdb-klayout\nZ(\n X({options['topcell']} {options['topcell'].upper()} X)\n)\n")
