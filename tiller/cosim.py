"""Stand-in for the whole-circuit rows that signoff voids (python -m tiller.cosim [RUN_FOLDER]).

Every whole-circuit bench co-simulates mppt_ctrl in Icarus through d_cosim. When ngspice takes
back an analog step after it has advanced Icarus, the Icarus shim prints "Error: time reversal",
and signoff voids the run. This reads the run folders of the last `signoff run`, measures how far
each reversal went back, and computes the bench's figures from the waveform with the same post
scripts. A run with any other ngspice error, a reversal of 1 ns or more, or no waveform gives no
figure. It judges nothing against a limit: it prints the figures beside the rows' bounds.
"""

import contextlib
import io
import os
import re
import sys
from pathlib import Path

from . import post
from .pv import MeasurementError

BENCHES = ("steer", "settle", "wake")
REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\)")
LIMIT_S = 1e-9
BOUNDS = {"steps_toward": ">= 3", "track_pct": ">= 93 typical, >= 90 corners", "wake_us": "<= 50",
          "first_right": ">= 1", "divider_v_up": ">= 1", "divider_i_up": ">= 1"}


def parameters(deck):
    """The last value of each .param in a run deck."""
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+.\deE]+)\s*$", deck):
        found[name.lower()] = value
    return found


def judge(folder):
    """(status, figures) of one run folder."""
    log = (folder / "run.log").read_text(errors="replace")
    back = [float(ahead) - float(behind) for ahead, behind in REVERSAL.findall(log)]
    other = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line) and not REVERSAL.search(line)]
    other += [line for line in log.splitlines() if "Timestep too small" in line or "aborted" in line]
    if other:
        return f"no figure: {other[0].strip()[:120]}", {}
    if back and max(back) >= LIMIT_S:
        return f"no figure: a reversal of {max(back) * 1e9:.2f} ns", {}
    values = parameters((folder / "run.sp").read_text(errors="replace"))
    environment = {f"SIGNOFF_{name.upper()}": value for name, value in values.items()} | {"SIGNOFF_DIR": str(folder)}
    saved = dict(os.environ)
    os.environ.update(environment)
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            post.BENCHES[folder.parent.name]()
    except MeasurementError as error:
        return f"no figure: {error}", {}
    finally:
        os.environ.clear()
        os.environ.update(saved)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", output.getvalue()))
    note = f"{len(back)} reversals, longest {max(back) * 1e12:.0f} ps" if back else "no reversal"
    return note, figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0] if argv else "build/signoff/tiller") / "spec"
    folders = [folder for bench in BENCHES for folder in sorted((root / bench).glob("*")) if (folder / "run.log").is_file()]
    if not folders:
        print(f"Error: no whole-circuit run folders under {root}", file=sys.stderr)
        return 1
    print("| bench | run | co-simulation | figures |")
    print("|---|---|---|---|")
    for folder in folders:
        status, figures = judge(folder)
        shown = ", ".join(f"{name} = {value} ({BOUNDS.get(name, 'no row')})" for name, value in figures.items())
        print(f"| {folder.parent.name} | {folder.name} | {status} | {shown} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
