#!/usr/bin/env python3
# =============================================================================
# plot_rails.py              VPP and VBB waveforms of a bench run as PNG
# =============================================================================

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot VPP and VBB of a run")
    parser.add_argument("data", help="wrdata file with vpp and vbb columns")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    try:
        data = measure.read_wrdata(args.data, ["vpp", "vbb"])
    except measure.MeasureError as error:
        print(f"plot_rails.py: {error}", file=sys.stderr)
        return 1
    time_us = 1e6 * data["time"]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(time_us, data["vpp"], linewidth=0.8)
    upper.axhspan(2.85, 3.20, color="0.9")
    upper.set_ylabel("VPP (V)")
    lower.plot(time_us, data["vbb"], linewidth=0.8, color="C1")
    lower.axhspan(-1.15, -0.85, color="0.9")
    lower.set_ylabel("VBB (V)")
    lower.set_xlabel("time (us)")
    if args.title:
        upper.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
