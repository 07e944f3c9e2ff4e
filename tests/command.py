import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_module(module, *args, vdd=None):
    """Runs python3 -m module with the arguments, with SIGNOFF_VDD set only where vdd is given."""
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", module, *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
