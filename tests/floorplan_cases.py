# -----------------------------------------------------------------------------
# floorplan_cases.py   Shared helpers of the block model tests
# -----------------------------------------------------------------------------

import dataclasses


def resized(design, **changes):
    """The design with some groups' fields changed, as group=dict(field=value)."""
    groups = dict(design.groups)
    for name, fields in changes.items():
        groups[name] = dataclasses.replace(groups[name], **fields)
    return dataclasses.replace(design, groups=groups)


def extent(bounds):
    x1, y1, x2, y2 = bounds
    return x2 - x1, y2 - y1


def pins_bounds(path):
    """The four values of a pins file's bounds line."""
    lines = [line.split() for line in path.read_text().splitlines()
             if line.startswith("bounds ")]
    assert len(lines) == 1 and len(lines[0]) == 5, f"{path}: no single bounds line"
    return [float(value) for value in lines[0][1:]]


def worst_error(model, drawn):
    """Largest relative error of the model's width and height."""
    return max(abs(found / made - 1) for found, made in zip(model, drawn))
