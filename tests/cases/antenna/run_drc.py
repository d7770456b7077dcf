import os
import shutil
import sys
from pathlib import Path

# stands in for the kit's run_drc.py; it leaves STUB_REPORT as its report, if given, and exits with STUB_STATUS
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
run_dir = Path(options["run_dir"])
run_dir.mkdir(parents=True, exist_ok=True)
report = os.environ.get("STUB_REPORT")
if report:
    shutil.copy(report, run_dir / f"{Path(options['path']).resolve().stem}_{options['topcell']}_antenna.lyrdb")
sys.exit(int(os.environ["STUB_STATUS"]))
