# -----------------------------------------------------------------------------
# standin.py   Made-up floorplan model for the optimiser's tests
# -----------------------------------------------------------------------------
# Takes the place of urbane.floorplan's box and block_sizes, so that the
# optimiser's tests follow the sizing without the generators' model. The
# array grows with the unit and the gain hold with its capacitor count; the
# other blocks keep the sizes of the first drawn channel.

from dataclasses import dataclass


@dataclass(frozen=True)
class Size:
    width:  float
    height: float

    @property
    def area(self):
        return self.width * self.height


FIXED = {
    "select_drivers": Size(30.0, 20.0),
    "code_select":    Size(147.8, 20.0),
    "cascode_bias":   Size(10.0, 9.0),
    "output_stage":   Size(25.0, 21.0),
}


def block_sizes(design):
    unit = design.groups["threshold_units"]
    count = design.groups["hold_capacitor"].count
    return {"dac_array": Size(16 * (unit.l + 1.0) + 20.0, 12 * (unit.w + 2.4) + 9.0),
            **FIXED, "gain_hold": Size(32.0 * count + 10.0, 40.0)}


def box(design):
    sizes = block_sizes(design)
    upper = sum(sizes[name].width for name in ("select_drivers", "code_select", "cascode_bias"))
    lower = sum(sizes[name].width for name in ("dac_array", "gain_hold", "output_stage"))
    return Size(max(upper, lower) + 20.0, sizes["dac_array"].height + 20.0 + 40.0)
