import argparse
import sys

import klayout.db as db

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
ENCLOSURE_NM = 125  # n/psd.5a for diff, n/psd.5b for tap
SPACING_NM = 130  # n/psd.7, from an implant to diff or tap of the other type
PLACES = 4  # places printed for each rule


class CannotCheck(Exception):
    pass


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCheck(f"cannot read {path}: {error}") from None
    if not layout.has_cell(name):
        raise CannotCheck(f"{path} holds no cell {name}")
    return layout, layout.cell(name)


def layers(layout, cell):
    found = {}
    for name, (number, datatype) in (("diff", DIFF), ("tap", TAP), ("nsdm", NSDM), ("psdm", PSDM)):
        index = layout.find_layer(number, datatype)
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if found["diff"].is_empty() or found["tap"].is_empty():
        raise CannotCheck(f"{cell.name} has no diff or no tap to check")
    return found


# RULES
# The rules make no exception for the butting edge of a diff and a tap (n/psd.6), which the column does not have.

def violations(found):
    """{rule: [(x, y) in um]} for every rule that fails."""
    nsdm, psdm = found["nsdm"].merged(), found["psdm"].merged()
    typed = {}
    for active in ("diff", "tap"):
        shapes = found[active]
        n_type = shapes.inside(nsdm).not_overlapping(psdm)
        p_type = shapes.inside(psdm).not_overlapping(nsdm)
        typed[active] = (n_type, p_type)
        typed[f"{active} untyped"] = shapes - n_type - p_type

    rules = {}
    for prefix, implant, side in (("nsd", nsdm, 0), ("psd", psdm, 1)):
        opposite = typed["diff"][1 - side] + typed["tap"][1 - side]
        rules[f"{prefix}.5a"] = implant.enclosing_check(typed["diff"][side], ENCLOSURE_NM)
        rules[f"{prefix}.5b"] = implant.enclosing_check(typed["tap"][side], ENCLOSURE_NM)
        rules[f"{prefix}.7"] = implant.separation_check(opposite, SPACING_NM)
    rules["n/psd.9"] = typed["diff untyped"] + typed["tap untyped"]
    return {rule: places(flagged) for rule, flagged in rules.items() if not flagged.is_empty()}


def places(flagged):
    centres = {(round(item.bbox().center().x / 1000, 3), round(item.bbox().center().y / 1000, 3))
               for item in flagged.each()}
    return sorted(centres)


# REPORT

def check(path, name):
    """Lines of the report and whether every rule holds."""
    layout, cell = read_cell(path, name)
    failed = violations(layers(layout, cell))
    if not failed:
        return [f"PASS {name}: n/psd.5a, 5b, 7 and 9 hold"], True
    lines = []
    for rule, where in sorted(failed.items()):
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in where[:PLACES])
        more = f" and {len(where) - PLACES} more" if len(where) > PLACES else ""
        lines.append(f"FAIL {name}: {rule} at {len(where)} places, {shown}{more}")
    return lines, False


def main(argv=None):
    parser = argparse.ArgumentParser(description="SKY130 implant rules n/psd.5a, 5b, 7 and 9 on drawn cells")
    parser.add_argument("cells", nargs="+", metavar="CELL=GDS")
    arguments = parser.parse_args(argv)
    passed = True
    for item in arguments.cells:
        name, _, path = item.partition("=")
        try:
            if not name or not path:
                raise CannotCheck(f"{item!r} is not CELL=GDS")
            lines, ok = check(path, name)
        except CannotCheck as error:
            print(f"ERROR {error}")
            return 2
        print("\n".join(lines))
        passed = passed and ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
