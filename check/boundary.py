# python3 check/boundary.py CELL.gds CELL.lef
# every drawn layer of the cell must lie inside the LEF boundary by half its own
# minimum spacing, so that two cells abutted at their boundaries are DRC clean

import os
import sys

import klayout.db as db

# spacings and rule names are those of the kit's KLayout deck, sky130A_mr.drc.
# Rows without a spacing are pin, label, text and boundary purposes, which are
# not drawn on a mask and are skipped.
LAYERS = [
    # name, layer, datatype, spacing in um, rule
    ("dnwell", 64, 18, 6.3, "dnwell.2"),
    ("nwell", 64, 20, 1.27, "nwell.2a"),
    ("diff", 65, 20, 0.27, "difftap.3"),
    ("tap", 65, 44, 0.27, "difftap.3"),
    ("poly", 66, 20, 0.21, "poly.2"),
    ("licon", 66, 44, 0.17, "licon.2"),
    ("li", 67, 20, 0.17, "li.3"),
    ("mcon", 67, 44, 0.19, "ct.2"),
    ("met1", 68, 20, 0.14, "m1.2"),
    ("via", 68, 44, 0.17, "via.2"),
    ("met2", 69, 20, 0.14, "m2.2"),
    ("via2", 69, 44, 0.2, "via2.2"),
    ("met3", 70, 20, 0.3, "m3.2"),
    ("via3", 70, 44, 0.2, "via3.2"),
    ("met4", 71, 20, 0.3, "m4.2"),
    ("via4", 71, 44, 0.8, "via4.2"),
    ("met5", 72, 20, 1.6, "m5.2"),
    ("hvi", 75, 20, 0.7, "hvi.2a"),
    ("hvtp", 78, 44, 0.38, "hvtp.2"),
    ("capm", 89, 44, 0.84, "capm.2a"),
    ("nsdm", 93, 44, 0.38, "nsdm.1"),
    ("psdm", 94, 20, 0.38, "psdm.1"),
    ("npc", 95, 20, 0.27, "npc.2"),
    ("cap2m", 97, 44, 0.84, "cap2m.2a"),
    ("hvntm", 125, 20, 0.7, "hvntm.2"),
    ("lvtn", 125, 44, 0.38, "lvtn.2"),
    ("nwell.label", 64, 5, None, "label"),
    ("nwell.pin", 64, 16, None, "pin"),
    ("pwell.label", 64, 59, None, "label"),
    ("tap.label", 65, 5, None, "label"),
    ("diff.label", 65, 6, None, "label"),
    ("diff.pin", 65, 16, None, "pin"),
    ("tap.pin", 65, 48, None, "pin"),
    ("poly.label", 66, 5, None, "label"),
    ("poly.pin", 66, 16, None, "pin"),
    ("licon.pin", 66, 58, None, "pin"),
    ("li.label", 67, 5, None, "label"),
    ("li.pin", 67, 16, None, "pin"),
    ("mcon.pin", 67, 48, None, "pin"),
    ("met1.label", 68, 5, None, "label"),
    ("met1.pin", 68, 16, None, "pin"),
    ("via.pin", 68, 58, None, "pin"),
    ("met2.label", 69, 5, None, "label"),
    ("met2.pin", 69, 16, None, "pin"),
    ("via2.pin", 69, 58, None, "pin"),
    ("met3.label", 70, 5, None, "label"),
    ("met3.pin", 70, 16, None, "pin"),
    ("via3.pin", 70, 48, None, "pin"),
    ("met4.label", 71, 5, None, "label"),
    ("met4.pin", 71, 16, None, "pin"),
    ("via4.pin", 71, 48, None, "pin"),
    ("met5.label", 72, 5, None, "label"),
    ("met5.pin", 72, 16, None, "pin"),
    ("text", 83, 44, None, "text"),
    ("pwell.pin", 122, 16, None, "pin"),
    ("prBoundary", 235, 4, None, "boundary"),
]

# Magic's sky130A.tech names the 6.3 um dnwell spacing dnwell.3 where the deck
# prints dnwell.2. The deck's wide-metal spacings (m1.3ab, m2.3ab at 0.28 um, m3.3cd, m4.5ab at
# 0.4 um) apply to shapes wider than 3 um and are not used here.

BOUNDARY_LAYER = (235, 4)

# half a database unit absorbs float rounding of LEF and GDS coordinates, while a
# shape a whole unit (0.001 um) short of its margin still fails.
TOLERANCE = 0.0005


class CheckError(Exception):
    pass


def read_lef(path):
    if not os.path.isfile(path):
        raise CheckError(f"LEF {path} is missing")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read LEF {path}: {error}")

    tokens = []
    for line in text.splitlines():
        tokens += line.split("#", 1)[0].split()

    macros = [index for index, token in enumerate(tokens) if token == "MACRO"]
    if not macros:
        raise CheckError(f"LEF {path} has no MACRO")
    if len(macros) > 1:
        raise CheckError(f"LEF {path} has {len(macros)} MACROs, expected one")
    start = macros[0]
    if start + 1 >= len(tokens):
        raise CheckError(f"LEF {path}: MACRO without a name")
    name = tokens[start + 1]

    end = None
    for index in range(start + 2, len(tokens) - 1):
        if tokens[index] == "END" and tokens[index + 1] == name:
            end = index
            break
    if end is None:
        raise CheckError(f"LEF {path}: MACRO {name} has no END {name}")
    body = tokens[start + 2:end]

    # a LEF without ORIGIN would mean (0,0) by the standard, but Magic always
    # writes one, so its absence is taken as a foreign or damaged file
    origin = statement(body, "ORIGIN", ["x", "y"], path)
    size = statement(body, "SIZE", ["width", "BY", "height"], path)
    width, height = size[0], size[2]
    if width <= 0 or height <= 0:
        raise CheckError(f"LEF {path}: SIZE {width} BY {height} is not a positive area")

    # ORIGIN x y places the cell's (0,0) at (x,y) from the boundary's lower left
    left, bottom = -origin[0], -origin[1]
    return name, (left, bottom, left + width, bottom + height)


def statement(body, keyword, fields, path):
    places = [index for index, token in enumerate(body) if token == keyword]
    if not places:
        raise CheckError(f"LEF {path} has no {keyword} in its MACRO")
    if len(places) > 1:
        raise CheckError(f"LEF {path} has {len(places)} {keyword} statements in its MACRO")
    words = body[places[0] + 1:places[0] + 2 + len(fields)]
    line = " ".join([keyword] + words)
    if len(words) != len(fields) + 1 or words[-1] != ";":
        raise CheckError(f"LEF {path}: cannot read \"{line}\"")
    values = []
    for word, field in zip(words, fields):
        if field == "BY":
            if word != "BY":
                raise CheckError(f"LEF {path}: cannot read \"{line}\"")
            values.append(None)
            continue
        try:
            values.append(float(word))
        except ValueError:
            raise CheckError(f"LEF {path}: cannot read \"{line}\"")
    return values


def read_gds(path, name):
    if not os.path.isfile(path):
        raise CheckError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"GDS {path} has no cell {name}")
    return layout, cell


def measure(layout, cell, boundary):
    known = {(layer, datatype): (name, spacing, rule) for name, layer, datatype, spacing, rule in LAYERS}
    left, bottom, right, top = boundary
    lines = []
    measured = 0
    below = 0
    failed = 0

    present = []
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            present.append(((info.layer, info.datatype), index))
    if not present:
        raise CheckError(f"cell {cell.name} is empty")
    present.sort()

    for key, index in present:
        number = f"{key[0]}/{key[1]}"
        # texts have no extent and leave the box empty
        extent = db.Region(cell.begin_shapes_rec(index)).bbox()
        box = extent.to_dtype(layout.dbu)

        if key not in known:
            lines.append(f"{'?':12} {number:8} not in the rule table  FAIL")
            failed += 1
            continue
        name, spacing, rule = known[key]

        # the boundary layer must agree with the LEF, or the ORIGIN was misread
        if key == BOUNDARY_LAYER:
            if extent.empty():
                lines.append(f"{name:12} {number:8} holds no shape  FAIL")
                failed += 1
                continue
            drawn = (box.left, box.bottom, box.right, box.top)
            if all(abs(a - b) <= TOLERANCE for a, b in zip(drawn, boundary)):
                lines.append(f"{name:12} {number:8} equals the LEF boundary  pass")
            else:
                text = ", ".join(f"{value:.3f}" for value in drawn)
                lines.append(f"{name:12} {number:8} at ({text}), not at the LEF boundary  FAIL")
                failed += 1
            continue

        if spacing is None:
            lines.append(f"{name:12} {number:8} {rule}, skipped")
            continue

        required = spacing / 2
        if extent.empty():
            lines.append(f"{name:12} {number:8} text only, required {required:.3f}  FAIL")
            failed += 1
            continue

        least = min(box.left - left, box.bottom - bottom, right - box.right, top - box.top)
        least = round(least, 6) + 0.0
        measured += 1
        if least >= required - TOLERANCE:
            verdict = "pass"
        else:
            verdict = "FAIL"
            below += 1
        lines.append(f"{name:12} {number:8} least {least:7.3f}  required {required:.3f} ({rule})  {verdict}")

    if measured == 0 and failed == 0:
        raise CheckError(f"cell {cell.name} has no drawn layer")

    summary = f"boundary: {measured} layers, {below} below their margin"
    if failed:
        summary += f", {failed} not measured"
    lines.append(summary)
    return lines, below + failed == 0


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 check/boundary.py CELL.gds CELL.lef", file=sys.stderr)
        return 1
    gds, lef = arguments
    try:
        name, boundary = read_lef(lef)
        layout, cell = read_gds(gds, name)
        lines, clean = measure(layout, cell, boundary)
    except CheckError as error:
        print(f"boundary: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
