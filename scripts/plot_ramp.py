#!/usr/bin/env python3
"""Plot of the ramp deck: sampled input, code and residue of each conversion."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from stage_wave import RAMP_WARM_UP, MeasureError, conversions, read_wrdata  # noqa: E402

VDAC = 0.5


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file of the ramp deck")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="BASIM ramp, typical corner, extracted core")
    args = parser.parse_args(argv)
    try:
        time, waves = read_wrdata(args.waveform, ["vin", "res", "p1", "p2", "code0", "code1"])
        readings = conversions(time, waves, args.vdd)[RAMP_WARM_UP:]
    except MeasureError as error:
        print(f"plot_ramp: {error}", file=sys.stderr)
        return 1
    vin = [r["vin"] for r in readings]
    codes = [r["code"] for r in readings]
    res = [r["res"] for r in readings]
    ideal = [2 * v - (c - 1) * VDAC for v, c in zip(vin, codes)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    top.step(vin, codes, where="mid", color="tab:blue")
    top.set_ylabel("code")
    top.set_yticks([0, 1, 2])
    top.grid(alpha=0.3)
    top.set_title(args.title)
    bottom.plot(vin, ideal, color="0.6", label="2 Vin - D VDAC")
    bottom.plot(vin, res, "o", color="tab:red", label="residue")
    bottom.set_xlabel("sampled input Vin (V, differential)")
    bottom.set_ylabel("residue (V, differential)")
    bottom.grid(alpha=0.3)
    bottom.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
