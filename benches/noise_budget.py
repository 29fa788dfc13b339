"""Output noise by block, from the per-device totals of an ngspice .noise run."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^onoise_total([._])(\S+)\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$")

# First match wins, so the core's blocks come before the core itself.
BLOCKS = [
    ("feedback", "r.xtop.xcore.xlna."),
    ("lna", "xtop.xcore.xlna."),
    ("limiter", "xtop.xcore.xlim."),
    ("core", "xtop.xcore."),
    ("follower", "xtop.xfol."),
    ("bias", "xtop.xbias."),
    ("control", "xtop.xctrl."),
    ("transducer", "rtx"),
    ("pulser", "rpulser"),
    ("pulser", "dpair"),
    ("load", "rload"),
]


class BudgetError(ValueError):
    pass


def read_totals(text):
    """The run's total and each device's own rms output noise, in volts."""
    total = None
    entries = {}
    for line in text.splitlines():
        line = line.strip()
        match = TOTAL.match(line)
        if match:
            total = _number(match.group(1), "onoise_total")
            continue
        match = LINE.match(line)
        if match:
            entries[match.group(2)] = _number(match.group(3), match.group(2))
    if total is None:
        raise BudgetError("no onoise_total in the run's output")
    if not entries:
        raise BudgetError("no device noise in the run's output; the noise run needs its points per summary")

    # A device's total is the name that its generators extend.
    names = sorted(entries)
    devices = {}
    for index, name in enumerate(names):
        following = names[index + 1] if index + 1 < len(names) else ""
        if following.startswith(name + ".") or following.startswith(name + "_"):
            devices[name] = entries[name]
    if not devices:
        raise BudgetError("no device totals among the noise entries")
    return total, devices


def block_of(device):
    path = device.split(".", 1)[1] if re.match(r"^[a-z]\.", device) else device
    for block, prefix in BLOCKS:
        if device.startswith(prefix) or path.startswith(prefix):
            return block
    return "other"


def budget(total, devices, tolerance=0.01):
    """Each block's rms noise; the blocks' powers must add up to the total."""
    power = {}
    for device, rms in devices.items():
        block = block_of(device)
        power[block] = power.get(block, 0.0) + rms * rms
    added = sum(power.values())
    if not math.isclose(added, total * total, rel_tol=tolerance):
        raise BudgetError(f"the devices add up to {math.sqrt(added):.4g} V rms against a total of {total:.4g} V")
    return {block: math.sqrt(value) for block, value in power.items()}


def _number(word, label):
    try:
        value = float(word)
    except ValueError:
        raise BudgetError(f"{label}: '{word}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BudgetError(f"{label}: {value} is not a noise voltage")
    return value


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "noise_devices.txt"
    total, devices = read_totals(log.read_text())
    for block, rms in sorted(budget(total, devices).items()):
        print(f"noise_{block}_uv = {rms * 1e6:.3f}")
    print(f"noise_total_uv = {total * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, OSError) as error:
        sys.exit(f"noise_budget: {error}")
