"""Estimated macro area: the drawn core plus the undrawn blocks at the core's own density."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ["etaclamp_lna", "etaclamp_limiter"]
UNDRAWN = ["etaclamp_follower", "etaclamp_bias"]

# Footprints
# A MOS finger takes its gate and one contacted diffusion, 0.56 um along the channel. A poly
# resistor adds 0.3 um of spacing to its width and 2 um of heads to its length. The control
# logic takes three standard-cell rows of 2.72 um for each um of placed cell width.
DIFFUSION_UM = 0.56
RESISTOR_SPACE_UM = 0.3
RESISTOR_HEADS_UM = 2.0
RESISTOR_WIDTH_UM = {"res_high_po_0p35": 0.35, "res_high_po_5p73": 5.73, "res_high_po": None}
LOGIC_OVERHEAD = 3.0


class AreaError(ValueError):
    pass


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                found[key.lower()] = float(value)
            except ValueError:
                raise AreaError(f"'{word}' is not a number") from None
    return found


def footprint_um2(line):
    """Footprint of one kit device line of a schematic, or None for a line that is not one."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    kind = model.removeprefix("sky130_fd_pr__")
    size = parameters(words)
    try:
        if kind.startswith(("nfet", "pfet")):
            return size["w"] * (size["l"] + DIFFUSION_UM)
        if kind.startswith("cap_mim"):
            return size["w"] * size["l"]
        if kind in RESISTOR_WIDTH_UM:
            width = RESISTOR_WIDTH_UM[kind] or size["w"]
            return (width + RESISTOR_SPACE_UM) * (size["l"] + RESISTOR_HEADS_UM)
    except KeyError as missing:
        raise AreaError(f"{words[0]}: no {missing.args[0]}") from None
    raise AreaError(f"{words[0]}: no footprint for {kind}")


def device_area_um2(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text)
    if not found:
        raise AreaError(f"no .subckt {name}")
    areas = [footprint_um2(line) for line in found[1].splitlines()]
    areas = [area for area in areas if area is not None]
    if not areas:
        raise AreaError(f"{name} has no kit devices")
    return sum(areas)


def drawn_area_um2(gds, cell):
    import gdstk

    library = gdstk.read_gds(str(gds))
    found = [top for top in library.top_level() if top.name == cell]
    if not found:
        raise AreaError(f"{gds} has no top cell {cell}")
    (x0, y0), (x1, y1) = found[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def logic_area_um2(stat):
    found = re.search(r"Chip area for module '\\?etaclamp_ctrl': ([\d.]+)", stat)
    if not found:
        raise AreaError("no chip area in the synthesis statistics")
    return float(found[1]) * LOGIC_OVERHEAD


def estimate(core_drawn, drawn_devices, undrawn_devices, logic):
    density = core_drawn / drawn_devices
    blocks = {name: area * density for name, area in undrawn_devices.items()}
    blocks["etaclamp_ctrl"] = logic
    return density, blocks, core_drawn + sum(blocks.values())


def main():
    gds, stat = Path(sys.argv[1]), Path(sys.argv[2])
    text = {name: (ROOT / "spice" / f"{name}.spice").read_text() for name in DRAWN + UNDRAWN}
    drawn = sum(device_area_um2(text[name], name) for name in DRAWN)
    undrawn = {name: device_area_um2(text[name], name) for name in UNDRAWN}
    density, blocks, total = estimate(drawn_area_um2(gds, "etaclamp_core"), drawn, undrawn, logic_area_um2(stat.read_text()))
    print(f"core_drawn_um2 = {drawn * density:.0f}")
    print(f"core_device_um2 = {drawn:.0f}")
    print(f"density = {density:.3f}")
    for name, area in blocks.items():
        print(f"{name}_estimated_um2 = {area:.0f}")
    print(f"macro_estimated_um2 = {total:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (AreaError, OSError) as error:
        sys.exit(f"area_estimate: {error}")
