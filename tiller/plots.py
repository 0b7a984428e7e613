"""Datasheet plots from the run folders of the last `signoff run` (python -m tiller.plots).

Writes doc/plots/settle_typical.png: the code and the cell power of the settle bench at typical.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, pv  # noqa: E402
from .post import CODE_BITS  # noqa: E402


def settle(folder, out):
    names = ["vcell", "valid", "taken", "decision", "pd", *CODE_BITS, "light_uw"]
    data = measure.read_wrdata(folder / "settle.dat", names)
    code = measure.decode_code(np.array([data[bit] for bit in CODE_BITS]), 1.5)
    iph = pv.photocurrent(100)
    _, p_mpp = pv.mpp(iph)
    ratio = 100 * data["vcell"] * pv.current(data["vcell"], iph) / p_mpp
    window = 4e-6
    edges = np.arange(data["time"][0], data["time"][-1] - window, window)
    mean = [measure.window_mean(data["time"], ratio, start, start + window) for start in edges]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    # read the code every 0.5 us, away from the few ns in which its bits settle
    grid = np.arange(data["time"][0], data["time"][-1], 0.5e-6)
    top.step(grid * 1e6, code[np.searchsorted(data["time"], grid + 0.25e-6) - 1], where="post")
    top.set_ylabel("code")
    top.grid(alpha=0.3)
    bottom.plot((edges + window / 2) * 1e6, mean)
    bottom.axhline(93, color="gray", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("P_IN/P_MPP, %")
    bottom.set_xlabel("time, us")
    bottom.set_ylim(90, 100.5)
    bottom.grid(alpha=0.3)
    figure.suptitle("settle bench, 100 uW, typical, schematic")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0] if argv else "build/signoff/tiller") / "spec"
    out = Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    settle(root / "settle" / "typical", out / "settle_typical.png")


if __name__ == "__main__":
    main()
