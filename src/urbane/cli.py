# -----------------------------------------------------------------------------
# cli.py   The urbane command
# -----------------------------------------------------------------------------

import argparse
import sys

from . import netlist, placement, sizing


def _place(args):
    design = sizing.load(args.sizing)
    grid = placement.build(design)
    placement.write(grid, args.map, args.sizing)
    placement.write_sizing_tcl(design, args.tcl)
    report = placement.check(args.map, design)
    print(f"{args.map}: {len(grid)} x {len(grid[0])} units, worst centroid "
          f"{report.worst_branch} at {report.worst_offset:.4f} pitches")


def _netlist(args):
    design = sizing.load(args.sizing)
    grid = placement.read(args.map)
    placement.check_ring(grid)
    placement.check_counts(grid, placement.unit_counts(design))
    for path in netlist.render(design, grid, args.out):
        print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="urbane")
    commands = parser.add_subparsers(dest="command", required=True)
    place = commands.add_parser("place", help="write the unit map of the DAC array")
    place.add_argument("--sizing", default="designs/channel.toml")
    place.add_argument("--map", default="build/place/dac_array.map")
    place.add_argument("--tcl", default="build/place/sizing.tcl")
    place.set_defaults(run=_place)
    render = commands.add_parser("netlist", help="render the channel netlists")
    render.add_argument("--sizing", default="designs/channel.toml")
    render.add_argument("--map", default="build/place/dac_array.map")
    render.add_argument("--out", default="build/netlist")
    render.set_defaults(run=_netlist)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizing.SizingError, placement.PlacementError) as error:
        print(f"urbane: {error}", file=sys.stderr)
        return 1
    return 0
