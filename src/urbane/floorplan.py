# -----------------------------------------------------------------------------
# floorplan.py   Block sizes and channel box from the sizing
# -----------------------------------------------------------------------------
# The model of architecture section 4.4: each block's drawn width and height
# as its generator computes them from designs/channel.toml, and the channel's
# box from the packing of layout/channel.tcl. Sizes in um.

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import sizing


class FloorplanError(ValueError):
    """A sizing that the generators can't draw, or a garbled layout record."""


# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

def dac_array(design):
    """Width and height of the unit array with its dummy ring."""
    # layout/dac_array.tcl
    strip_half      = 0.13
    strip_space     = 0.14
    track_pitch     = 0.4
    track_half      = 0.13
    track_first     = 0.77
    device_x        = 1.0
    device_y        = 2.4
    line_most       = 1.0
    line_step       = 0.1
    lines           = 6
    tap_width       = 0.53
    tap_gap         = 0.6
    well_margin     = 0.4
    well_gap        = 1.3
    ring_margin     = 0.2
    bus_gap         = 1.0
    pin_length      = 1.0
    riser_first     = 0.8
    riser_pitch     = 1.4
    riser_half      = 0.2
    collectors      = 4
    collector_first = 0.33

    try:
        unit   = design.groups["threshold_units"]
        others = [design.groups[name] for name in sizing.UNIT_GROUPS]
        drains = len(design.branches)
        if not (design.rows > 0 and design.columns > 0 and unit.w > 0 and unit.l > 0):
            raise ValueError("a size that is not positive")
        rows, columns = design.rows + 2, design.columns + 2
        w, l          = float(unit.w), float(unit.l)
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise FloorplanError(f"dac_array: garbled sizing ({error})") from None
    for group in others:
        if (group.device, group.w, group.l) != (unit.device, unit.w, unit.l):
            raise FloorplanError(f"dac_array: group {group.name} differs from the "
                                 f"threshold unit")

    # Gate lines over the gate, each a strip space clear of the drain and source
    line_room  = l / 2 + 0.145 - 2 * strip_half - strip_space
    line_pitch = min(line_most,
                     line_step * ((line_room / ((lines - 1) / 2) / line_step) // 1))
    if line_pitch < track_pitch:
        raise FloorplanError(f"dac_array: unit length {l} um leaves no room for six "
                             f"gate lines")

    # Drain tracks and VSS, the upper half of them above the VDD strap
    above    = (drains + 1) - (drains + 1) // 2
    vss_y    = track_first + (above - 1) * track_pitch
    wiring_y = 2 * (vss_y + track_half + 0.03 + strip_space / 2)
    pitch_x  = l + device_x
    pitch_y  = max(w + device_y, wiring_y)

    # Well, n-tap and substrate rings, and the met3 ring around them
    outer    = tap_gap + 2 * tap_width + well_margin + well_gap + ring_margin
    core_top = rows * pitch_y + collector_first + collectors * track_pitch + 0.1
    pins     = (bus_gap + 2 * track_half + (drains - 1) * track_pitch + pin_length
                + riser_first + (collectors - 1) * riser_pitch + riser_half)
    return columns * pitch_x + 2 * outer + pins, core_top + 2 * outer


def code_select(design):
    """Width and height of the code select, cascodes and pull-ups."""
    # The kit's 5 V PMOS: a contact region of 0.29 um beside each finger, the
    # first contact centred 0.145 um in, the gate contact top 0.405 um over
    # the diffusion.
    region       = 0.29
    contact_in   = 0.145
    pad_rise     = 0.405

    # layout/code_select.tcl
    finger_limit = 8.0
    device_gap   = 0.6
    slot_clear   = 0.3
    stub_shift   = 0.1
    ring_clear   = 0.6
    link_rise    = 0.8
    bus_rise     = 0.9
    bus_pitch    = 0.7
    bus_half     = 0.2
    bus_overhang = 0.3
    bus_space    = 0.4
    top_clear    = 2.2
    tap_half     = 0.265
    tap_gap      = 0.3
    ring_drop    = 1.2
    well_margin  = 0.4
    pin_half     = 0.32
    pin_gap      = 1.5
    supply_width = 2.2
    source_width = 1.6
    phases       = ["CATH", "ANOD"]
    gates        = ["CATH_b", "ANOD_b", "T0_b", "T1_b", "T2_b", "G0_b", "G1_b", "G2_b",
                    "G3_b", "O0_b", "O1_b", "O2_b"]

    try:
        select, cascode, offset, pullup = (design.groups[name] for name in (
            "select_switches", "cascodes", "offset_switches", "pullup_switches"))
        branches = [(b.name, b.dac, b.weight, [(t.phase, t.bit) for t in b.terms])
                    for b in design.branches]
    except (AttributeError, KeyError, TypeError) as error:
        raise FloorplanError(f"code_select: garbled sizing ({error!r})") from None
    for group in (select, cascode, offset, pullup):
        if group.device != "pfet_g5v0d10v5":
            raise FloorplanError(f"code_select: group {group.name} is a {group.device}, "
                                 "the block draws 5 V PMOS only")
    dac = [b for b in branches if b[1] != "offset"]
    offsets = [b for b in branches if b[1] == "offset"]
    for name, _, _, terms in offsets:
        if len(terms) != 1:
            raise FloorplanError(f"code_select: offset branch {name} has {len(terms)} terms")
    for name, _, _, terms in dac:
        if not 1 <= len(terms) <= 2:
            raise FloorplanError(f"code_select: branch {name} has {len(terms)} terms, "
                                 "the two sides of its cascode hold one or two")
    for group, count in ((select, 2 * sum(len(b[3]) for b in dac)), (cascode, len(dac)),
                         (offset, len(offsets)), (pullup, 2 * len(dac))):
        if group.count != count:
            raise FloorplanError(f"code_select: group {group.name} counts {group.count} "
                                 f"devices where the branches need {count}")

    def width_of(group, weight):
        return group.w * weight if group.per_weight else group.w

    # Columns of devices and pin slots, as the generator lists them
    columns = []
    for name, _, weight, terms in dac:
        switch = width_of(select, weight)
        chains = int(switch / finger_limit - 1e-9) + 1
        finger = switch / chains
        total = width_of(cascode, weight)
        fingers = round(total / finger)
        if abs(fingers * finger - total) > 1e-6 or fingers % 2:
            raise FloorplanError(f"code_select: cascode of {name}, {total:g} um, is no even "
                                 f"count of {finger:g} um fingers")
        candidates = ([f"{bit}_b" for _, bit in terms] + [f"{phase}_b" for phase, _ in terms]
                      + ["vcp"])
        column = []
        for side, (phase, bit) in enumerate(terms):
            pair = [f"{phase}_b" if index % 4 in (0, 3) else f"{bit}_b"
                    for index in range(2 * chains)]
            if side == 0:
                column += [("device", select.l, finger, f"d{name}", pair),
                           ("slot", "", candidates),
                           ("device", cascode.l, finger, f"{name}_c", ["vcp"] * fingers)]
            else:
                first = [f"d{name}", "", f"{name}_c", ""][2 * chains % 4]
                column += [("slot", "", candidates),
                           ("device", select.l, finger, first, pair[::-1])]
        column += [("slot", "", phases), ("device", pullup.l, pullup.w, f"d{name}", phases)]
        columns.append(column)
    column = []
    for name, _, _, terms in offsets:
        net = f"{terms[0][1]}_b"
        column += [("device", offset.l, offset.w, f"d{name}", [net]), ("slot", "", [net])]
    if column:
        columns.append(column + [("slot", "IIN", [])])

    # Placement, left to right
    drains = {f"d{b[0]}" for b in branches}
    pins, placed, taps = {}, [], []
    last_right, device_floor, tap_floor, pin_right = 0.0, tap_half + tap_gap, 0.0, pin_half
    for column in columns:
        for item in column:
            if item[0] == "slot":
                _, net, candidates = item
                for candidate in candidates:
                    if net == "" and candidate not in pins:
                        net = candidate
                if net == "":
                    continue
                x = max(last_right + slot_clear, pin_right + pin_gap + pin_half)
                pins[net] = x
                pin_right = x + pin_half
                device_floor = max(device_floor, x + slot_clear)
                tap_floor = max(tap_floor, x + slot_clear + tap_gap + tap_half)
                continue
            _, length, w, drain, nets = item
            pinned = drain in drains and drain not in pins
            x = device_floor
            if pinned:
                x = max(x, pin_right + pin_gap + pin_half - contact_in)
                pins[drain] = x + contact_in
                pin_right = x + contact_in + pin_half
            step = length + region
            xs = [x + contact_in + index * step for index in range(len(nets) + 1)]
            placed.append((w, pinned, xs, nets))
            last_right = x + len(nets) * step + region
            device_floor = last_right + device_gap
            tap_floor = max(tap_floor, last_right + tap_gap + tap_half)
        taps.append(tap_floor)
        device_floor = tap_floor + tap_half + tap_gap
    bus_nets = ["vcp"] + phases + gates
    for net in bus_nets:
        if net not in pins:
            raise FloorplanError(f"code_select: no slot is left for the gate pin {net}")

    # Gate buses that do not overlap share a track, leftmost first.
    bus_x = {}
    for _, pinned, xs, nets in placed:
        for index, net in enumerate(nets):
            x = (xs[index] + xs[index + 1]) / 2
            bus_x.setdefault(net, []).append(x + stub_shift if index == 0 and pinned else x)
    for net in bus_nets:
        bus_x.setdefault(net, []).append(pins[net])
    spans = sorted(((min(xs) - bus_overhang, max(xs) + bus_overhang) for xs in bus_x.values()),
                   key=lambda span: span[0])
    track_end = []
    for left, right in spans:
        track = 0
        while track < len(track_end) and track_end[track] + bus_space > left:
            track += 1
        if track == len(track_end):
            track_end.append(right)
        else:
            track_end[track] = right

    # VDD pin to source riser, source bus to top track
    ring_bottom = -max(w for w, _, _, _ in placed) - ring_drop
    top = (pad_rise + ring_clear + link_rise + bus_rise + (len(track_end) - 1) * bus_pitch
           + bus_half + top_clear)
    riser = max(taps[-1] + tap_half + well_margin, pin_right + pin_gap) + source_width / 2
    width = riser + source_width / 2 - (pin_half - supply_width)
    return width, top - (ring_bottom - source_width / 2)


def select_drivers(design):
    """Width and height of the control inverters."""
    # The kit's 5 V NMOS: gate contact bottom 0.19 um over its diffusion.
    nmos_contact   = 0.19
    kit_enclosure  = 0.31

    # layout/select_drivers.tcl
    inputs         = 14
    pin_width      = 0.6
    pin_gap        = 1.4
    supply_width   = 2.0
    stub_half      = 0.165
    li_clearance   = 0.2
    tap_width      = 0.53
    substrate_gap  = 0.45
    well_gap       = 0.4
    well_enclosure = 0.4
    n_tap_gap      = 0.35
    well_margin    = 0.4
    edge_margin    = 0.65
    length_most    = 1.5

    try:
        pull_up, pull_down = design.groups["inverter_pmos"], design.groups["inverter_nmos"]
    except (AttributeError, KeyError, TypeError) as error:
        raise FloorplanError(f"select_drivers: garbled sizing ({error!r})") from None
    for group in (pull_up, pull_down):
        if group.count != inputs:
            raise FloorplanError(f"select_drivers: group {group.name} has {group.count} "
                                 f"devices for {inputs} control inputs")
    if pull_up.l != pull_down.l:
        raise FloorplanError("select_drivers: inverter devices of unequal length")
    if pull_up.l > length_most:
        raise FloorplanError(f"select_drivers: inverter length {pull_up.l:g} um exceeds the "
                             f"column's {length_most:g} um")

    # Rows, bottom up
    n_top       = tap_width + substrate_gap + pull_down.w
    gate_y      = n_top + nmos_contact + stub_half
    well_bottom = n_top + well_gap
    p_bottom    = max(well_bottom + max(well_enclosure, kit_enclosure),
                      gate_y + stub_half + li_clearance)
    top         = p_bottom + pull_up.w + n_tap_gap + tap_width + well_margin + edge_margin
    pitch       = 2 * (pin_width + pin_gap)
    return 2 * supply_width + pin_gap + inputs * pitch, top


def cascode_bias(design):
    """Width and height of the cascode gate bias."""
    # The kit's 5 V MOS: a contact region of 0.29 um beside the gate, the gate
    # contact 0.405 um past a PMOS diffusion and 0.36 um past an NMOS one, an
    # n-well 0.31 um past the diffusion.
    region         = 0.29
    pmos_contact   = 0.405
    nmos_contact   = 0.36
    kit_enclosure  = 0.31

    # layout/cascode_bias.tcl
    pin_width      = 0.6
    pin_gap        = 1.4
    supply_width   = 2.0
    pad_half       = 0.16
    contact_inset  = 0.145
    tap_width      = 0.53
    substrate_gap  = 0.25
    n_tap_gap      = 0.3
    well_gap       = 0.4
    well_enclosure = 0.4
    well_margin    = 0.4
    edge_margin    = 0.65
    device_gap     = 0.6
    counts         = {"bias_copy": 1, "bias_stack_unit": 1, "bias_stack_cascode": 1,
                      "bias_nmos": 2}
    devices        = {"bias_copy": "pfet_g5v0d10v5", "bias_stack_unit": "pfet_g5v0d10v5",
                      "bias_stack_cascode": "pfet_g5v0d10v5", "bias_nmos": "nfet_g5v0d10v5"}

    try:
        copy, unit, cascode, pair = (design.groups[name] for name in counts)
    except (AttributeError, KeyError, TypeError) as error:
        raise FloorplanError(f"cascode_bias: garbled sizing ({error!r})") from None
    for group in (copy, unit, cascode, pair):
        if group.count != counts[group.name]:
            raise FloorplanError(f"cascode_bias: group {group.name} has {group.count} "
                                 f"devices, the bias draws {counts[group.name]}")
        if group.device != devices[group.name]:
            raise FloorplanError(f"cascode_bias: group {group.name} is a {group.device}, "
                                 f"the bias draws a {devices[group.name]}")

    def extent(group):
        return group.l + 2 * region

    # Rows, bottom up
    n_top    = tap_width + substrate_gap + nmos_contact + pair.w
    p_bottom = n_top + well_gap + max(well_enclosure, kit_enclosure)
    n_tap_y  = p_bottom + max(copy.w, unit.w, cascode.w) + pmos_contact + n_tap_gap \
        + tap_width / 2
    top      = n_tap_y + tap_width / 2 + well_margin + edge_margin

    # Columns, left to right
    pin_pitch    = pin_width + pin_gap
    drain_offset = extent(copy) - contact_inset
    copy_left    = max(edge_margin + well_margin,
                       supply_width + pin_gap + pin_width / 2 + pin_pitch - drain_offset)
    bias_n_x     = copy_left + drain_offset
    cascode_left = copy_left + extent(copy) + device_gap + extent(unit) + device_gap
    width        = cascode_left + extent(cascode) + well_margin + edge_margin
    vcp_x        = cascode_left + extent(cascode) - contact_inset
    vss_right    = bias_n_x + pin_width / 2 + pin_gap + supply_width
    diode_left   = bias_n_x + contact_inset - extent(pair)
    if vcp_x - pin_width / 2 < vss_right + pin_gap:
        raise FloorplanError("cascode_bias: the vcp pin comes too close to the VSS pin")
    if abs(bias_n_x - pin_pitch - (copy_left + extent(copy) / 2)) > copy.l / 2 - pad_half:
        raise FloorplanError("cascode_bias: the ITH pin misses the copy's gate")
    if diode_left < edge_margin or \
            diode_left + 2 * extent(pair) + device_gap > width - edge_margin:
        raise FloorplanError("cascode_bias: the NMOS pair runs past the block's edges")
    return width, top


def gain_hold(design):
    """Width and height of the gain hold and its buffer."""
    # The kit's drawing: a 5 V MOS device's contact region beside each gate,
    # the reach of a gate contact bar past the diffusion, and a MiM column's
    # met3 past its capacitors.
    region         = 0.29
    bar_reach      = {"nfet_g5v0d10v5": 0.39, "pfet_g5v0d10v5": 0.435}
    plate_margin   = 0.2
    contact_side   = 1.66
    plate_spacing  = 1.2
    end_stub       = 0.6
    plate_most     = 30.0

    # layout/gain_hold.tcl
    column_gap     = 1.2
    capm_clearance = 1.36
    island_height  = 0.55
    device_rise    = 0.8
    track_rise     = 0.62
    track_pitch    = 0.7
    tracks         = 5
    rail_gap       = 0.7
    rail_row_gap   = 0.8
    pin_rise       = 0.5
    pin_length     = 1.0
    supply_x       = 0.8
    supply_width   = 2.0
    tap_width      = 0.53
    well_margin    = 0.4
    tail_gap       = 1.6
    pin_gap        = 1.6
    switch_gap     = 1.55
    hold_gap       = 1.42
    well_tap_gap   = 0.9
    pair_well_gap  = 1.2
    pair_gap       = 0.8
    load_pair_gap  = 2.3
    load_gap       = 1.0
    vdd_gap        = 1.7
    fingers        = {"buffer_input": 2, "buffer_load": 2, "buffer_boost_switch": 2}
    counts         = {"hold_switch": 1, "hold_compensation": 1, "buffer_input": 2,
                      "buffer_load": 2, "buffer_boost_switch": 1}
    halves         = 2

    groups = getattr(design, "groups", None)
    if not isinstance(groups, dict):
        raise FloorplanError("gain_hold: the design holds no device groups")
    names = ("hold_switch", "hold_compensation", "hold_capacitor", "buffer_input",
             "buffer_load", "buffer_tail", "buffer_boost", "buffer_boost_switch")
    for name in names:
        if name not in groups:
            raise FloorplanError(f"gain_hold: group {name} missing")
    try:
        for name in names:
            group = groups[name]
            if not (group.w > 0 and group.l > 0 and group.count >= 1):
                raise ValueError(f"group {name} is {group.w} x {group.l} um, {group.count} of it")
    except (AttributeError, TypeError, ValueError) as error:
        raise FloorplanError(f"gain_hold: garbled sizing ({error})") from None
    for name, count in counts.items():
        if groups[name].count != count:
            raise FloorplanError(f"gain_hold: group {name} holds {groups[name].count} "
                                 f"devices, the layout draws {count}")
    capacitor = groups["hold_capacitor"]
    if capacitor.device != "cap_mim_m3_1":
        raise FloorplanError(f"gain_hold: hold capacitor {capacitor.device} is no cap_mim_m3_1")
    if max(capacitor.w, capacitor.l) > plate_most:
        raise FloorplanError(f"gain_hold: hold capacitor {capacitor.w} x {capacitor.l} um "
                             f"exceeds the kit's {plate_most} um")
    for name in names:
        if name != "hold_capacitor" and groups[name].device not in bar_reach:
            raise FloorplanError(f"gain_hold: group {name} is a {groups[name].device}, "
                                 "not a 5 V MOS device")

    def device(name, share=1):
        """Diffusion width along the row, and height to the gate bar's top, of
        a group drawn in its own fingers or in share parts of its fingers."""
        group = groups[name]
        if name in fingers:
            gates, finger = fingers[name], group.w / (share * fingers[name])
        else:
            gates, finger = group.count, group.w
        return gates * group.l + (gates + 1) * region, finger + bar_reach[group.device]

    # Capacitor columns, the left one filled first
    left_count   = (capacitor.count + 1) // 2
    column_width = plate_margin + capacitor.w + contact_side
    array_right  = column_width if capacitor.count == 1 else 2 * column_width + column_gap
    plate_top    = (left_count * (capacitor.l + 2 * plate_margin)
                    + (left_count - 1) * plate_spacing
                    + (end_stub if left_count > 1 else 0))

    # Lower row: vg well, input pair in halves, load mirror, VDD strap
    switch_width, switch_height = device("hold_switch")
    compensation_width, compensation_height = device("hold_compensation")
    half_width, half_height = device("buffer_input", halves)
    load_width, load_height = device("buffer_load")
    sample_left = supply_x + supply_width + pin_gap
    well_right  = (sample_left + switch_width + hold_gap + compensation_width
                   + well_tap_gap + tap_width + well_margin)
    pair_left   = well_right + pair_well_gap
    pair_right  = pair_left + 2 * halves * half_width + (2 * halves - 1) * pair_gap
    vdd_x1      = pair_right + load_pair_gap + 2 * load_width + load_gap + vdd_gap
    vdd_x2      = vdd_x1 + supply_width

    # Upper row: tails, added tails and their switch, right of the vg pin
    tail_width, tail_height = device("buffer_tail")
    boost_width, boost_height = device("buffer_boost")
    boost_switch_width, boost_switch_height = device("buffer_boost_switch")
    vg_pin_x   = pair_left + region + groups["buffer_input"].l / 2
    rail_right = (vg_pin_x + pin_gap + tail_width + pin_gap + boost_width + switch_gap
                  + boost_switch_width + tail_gap / 2)
    if rail_right + pin_gap > vdd_x1:
        raise FloorplanError("gain_hold: the upper row runs into the VDD strap")

    held_y    = plate_top - plate_margin + capm_clearance + island_height / 2
    row_y     = held_y + device_rise
    row_top   = row_y + max(switch_height, compensation_height, half_height, load_height)
    upper_y   = row_top + track_rise + (tracks - 1) * track_pitch + rail_gap + rail_row_gap
    upper_top = upper_y + max(tail_height, boost_height, boost_switch_height)
    return max(array_right, vdd_x2, rail_right), upper_top + pin_rise + pin_length


def output_stage(design):
    """Width and height of the H-bridge in its guard rings."""
    # The kit's res_high_po: body and contact heads 2.08 um past half its length
    head           = 2.08

    # layout/output_stage.tcl
    tap_width      = 0.53
    well_gap       = 1.3
    well_margin    = 0.4
    bar_height     = 1.0
    bar_overlap    = 0.1
    stack_gap      = 0.85
    res_margin     = 1.42
    res_clear      = 0.9
    res_gap        = 0.8
    short_clear    = 0.7
    top_clear      = 2.1
    counts         = {"source_switches": 2, "return_switches": 2, "short_switches": 2,
                      "dummy_switch": 1, "dummy_compensation": 2, "dummy_resistor": 1}

    try:
        groups = {name: design.groups[name] for name in counts}
    except (AttributeError, KeyError, TypeError) as error:
        raise FloorplanError(f"output_stage: garbled sizing ({error!r})") from None
    for name, count in counts.items():
        if groups[name].count != count:
            raise FloorplanError(f"output_stage: group {name} has {groups[name].count} "
                                 f"devices, the layout draws {count}")
    for name in ("return_switches", "short_switches", "dummy_switch", "dummy_compensation"):
        if groups[name].l != groups["source_switches"].l:
            raise FloorplanError(f"output_stage: group {name} differs from the source "
                                 "switches in length")
    source, ret, short, resistor = (groups[name] for name in (
        "source_switches", "return_switches", "short_switches", "dummy_resistor"))

    # The row hangs from the taller of the source switch on the bar and the
    # return and short stack over the resistor.
    res_top = res_clear + resistor.w
    row_top = max(res_top + res_gap + bar_height - bar_overlap + source.w,
                  res_top + short_clear + short.w + stack_gap + ret.w)
    outer   = 2 * tap_width + well_gap + 2 * well_margin
    return 2 * (resistor.l / 2 + head + res_margin) + 2 * outer, row_top + top_clear + 2 * outer


BLOCKS = {
    "dac_array":      dac_array,
    "select_drivers": select_drivers,
    "code_select":    code_select,
    "cascode_bias":   cascode_bias,
    "gain_hold":      gain_hold,
    "output_stage":   output_stage,
}


def block_sizes(design):
    """Width and height of every block, by block."""
    return {name: model(design) for name, model in BLOCKS.items()}


def load(path):
    try:
        return sizing.load(path)
    except sizing.SizingError as error:
        raise FloorplanError(str(error)) from None


# -----------------------------------------------------------------------------
# Packing
# -----------------------------------------------------------------------------
# The gaps, pitches and block lists are read from the channel's generator, so
# that the model packs as it draws. Only the count of plain tracks is the
# model's own: the left-edge sharing depends on pin places that the block
# models do not give.

GENERATOR = Path(__file__).resolve().parents[2] / "layout" / "channel.tcl"
TRACKS    = 23

SETTINGS = ("block_gap", "stack_gap", "channel_gap", "track_pitch", "wide_pitch")
LISTS    = ("array_block", "stack_blocks", "upper_blocks", "movable", "wide_nets")
SET      = re.compile(r"^set\s+(\w+)\s+(\{[^}]*\}|\S+)\s*$")


@dataclass(frozen=True)
class Box:
    width:  float
    height: float
    blocks: float

    @property
    def area(self):
        return self.width * self.height

    @property
    def ratio(self):
        return self.area / self.blocks


def packing(path=GENERATOR):
    """The generator's gaps and pitches by name, and its block lists."""
    found = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FloorplanError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        match = SET.match(line)
        if match and match[1] in SETTINGS + LISTS and match[1] not in found:
            found[match[1]] = match[2].strip("{}").split()
    missing = [name for name in SETTINGS + LISTS if name not in found]
    if missing:
        raise FloorplanError(f"{path}: no setting {', '.join(missing)}")
    values = {}
    for name in SETTINGS:
        try:
            values[name] = float(found[name][0])
        except ValueError:
            raise FloorplanError(f"{path}: {name} {found[name]} is no number") from None
    blocks = found["array_block"] + found["stack_blocks"] + found["upper_blocks"]
    if sorted(blocks) != sorted(BLOCKS):
        raise FloorplanError(f"{path}: places {sorted(blocks)}, the model knows {sorted(BLOCKS)}")
    values.update({name: found[name] for name in LISTS})
    return values


def pack(sizes, plan, tracks=TRACKS, wide=None):
    """The channel's box from block widths and heights as the generator packs
    them: the array and the stack under the channel, the upper row over it,
    each movable block in the upper row or under the stack's top block,
    whichever box is the least."""
    for name, (width, height) in sizes.items():
        if not (width > 0 and height > 0):
            raise FloorplanError(f"{name}: size {width} x {height}")
    found = None
    movable = [name for name in plan.get("movable", ()) if name in plan["upper_blocks"]]
    for moved in ([], movable) if movable else ([],):
        stack = plan["stack_blocks"][:-1] + moved + plan["stack_blocks"][-1:]
        upper = [name for name in plan["upper_blocks"] if name not in moved]
        packed = _pack(sizes, plan, stack, upper, tracks, wide)
        if found is None or packed.area < found.area - 1e-6:
            found = packed
    return found


def _pack(sizes, plan, stack_blocks, upper_blocks, tracks, wide):
    array = sizes[plan["array_block"][0]]
    stack = [sizes[name] for name in stack_blocks]
    upper = [sizes[name] for name in upper_blocks]
    wide = len(plan["wide_nets"]) if wide is None else wide
    lower_width = array[0] + plan["block_gap"] + max(w for w, _ in stack)
    upper_width = sum(w for w, _ in upper) + plan["block_gap"] * (len(upper) - 1)
    stack_height = sum(h for _, h in stack) + plan["stack_gap"] * (len(stack) - 1)
    channel = 2 * plan["channel_gap"] + wide * plan["wide_pitch"] + tracks * plan["track_pitch"]
    height = max(array[1], stack_height) + channel + max(h for _, h in upper)
    return Box(max(lower_width, upper_width), height, sum(w * h for w, h in sizes.values()))


def box(design, plan=None):
    """The channel's box of a sizing, from the block models."""
    return pack(block_sizes(design), plan or packing())


def area(design):
    return box(design).area


# -----------------------------------------------------------------------------
# Drawn box
# -----------------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parents[2]
BOUNDS    = ROOT / "layout" / "bounds.py"
TOLERANCE = 0.05
BOUNDS_LINE = re.compile(r"^bounds (\S+) (\S+) (\S+) (\S+)$")


def drawn_box(gds):
    """Width and height of a GDS file's top cell, read by KLayout."""
    if not Path(gds).is_file():
        raise FloorplanError(f"{gds}: no such layout")
    if shutil.which("klayout") is None:
        raise FloorplanError("klayout is not on PATH")
    found = subprocess.run(["klayout", "-b", "-r", str(BOUNDS), "-rd", f"gds={gds}"],
                           capture_output=True, text=True, timeout=600)
    lines = [line for line in found.stdout.splitlines() if line.startswith("bounds")]
    if found.returncode != 0 or len(lines) != 1:
        reason = (lines or found.stderr.strip().splitlines() or ["no output"])[-1]
        raise FloorplanError(f"{gds}: {reason}")
    return parse_bounds(lines[0])


def parse_bounds(line):
    match = BOUNDS_LINE.match(line.strip())
    if not match:
        raise FloorplanError(f"not a bounds line: {line!r}")
    try:
        x1, y1, x2, y2 = (float(value) for value in match.groups())
    except ValueError:
        raise FloorplanError(f"not a bounds line: {line!r}") from None
    if x2 <= x1 or y2 <= y1:
        raise FloorplanError(f"empty bounds: {line!r}")
    return x2 - x1, y2 - y1


@dataclass(frozen=True)
class Comparison:
    model: float
    drawn: float

    @property
    def error(self):
        return self.model / self.drawn - 1


def compare(model, drawn, tolerance=TOLERANCE):
    """The model's area against the drawn one; raises FloorplanError beyond
    the tolerance either way."""
    if not (drawn > 0 and model > 0):
        raise FloorplanError(f"areas {model} and {drawn} um2: both must be positive")
    found = Comparison(model, drawn)
    if abs(found.error) > tolerance:
        raise FloorplanError(f"model {model:.0f} um2 against drawn {drawn:.0f} um2, "
                             f"{found.error:+.1%}, beyond {tolerance:.0%}")
    return found


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--sizing", default="designs/channel.toml")
    parser.add_argument("--gds", help="the drawn channel to hold the model against")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)


def main(args):
    design = load(args.sizing)
    sizes = block_sizes(design)
    found = pack(sizes, packing())
    for name, (width, height) in sizes.items():
        print(f"{name:16} {width:8.2f} x {height:7.2f} um")
    print(f"{'channel':16} {found.width:8.2f} x {found.height:7.2f} um, {found.area:.0f} um2, "
          f"{found.ratio:.3f} of the blocks' {found.blocks:.0f} um2")
    if args.gds:
        width, height = drawn_box(args.gds)
        result = compare(found.area, width * height, args.tolerance)
        print(f"{'drawn':16} {width:8.2f} x {height:7.2f} um, {width * height:.0f} um2, "
              f"model {result.error:+.2%}")
    return 0
