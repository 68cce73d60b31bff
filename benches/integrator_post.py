#!/usr/bin/env python3
"""ngspice seconds per clock period of the integrator bench, from the analysis time and the periods its log gives."""

import os
import re
import sys
from pathlib import Path


def seconds_per_period(log):
    times = re.findall(r"^Total analysis time \(seconds\) = (\S+)\s*$", log, re.M)
    periods = re.findall(r"^simulated_periods = (\S+)\s*$", log, re.M)
    if not times or len(periods) != 1:
        raise ValueError("the log gives no analysis time or no single count of simulated periods")
    total, count = float(times[-1]), float(periods[0])
    if not (total > 0 and count > 0):
        raise ValueError(f"{total} s over {count} periods is no timing")
    return total / count


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("integrator_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        value = seconds_per_period((Path(folder) / "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"integrator_post: {error}", file=sys.stderr)
        return 1
    print(f"s_per_period = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
