# -----------------------------------------------------------------------------
# cli.py   The urbane command
# -----------------------------------------------------------------------------

import argparse
import os
import sys

from . import kit, netlist, placement, pulse, sizing, spice, stimuli, vdd_feed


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


def _stimuli(args):
    for path in stimuli.write(args.settings, args.out):
        print(path)


def _pulse(args):
    header = [args.header] if args.header else []
    if not header and args.corner is None:
        raise pulse.PulseError("no model header: give --header, or --corner and "
                               "--temp, or run under signoff")
    if header and args.corner is not None:
        raise pulse.PulseError("give --header or --corner, not both")
    params = None if header else {"vdd": args.vdd}
    runs = stimuli.load(args.settings)
    results = pulse.measure(runs, args.deck, args.stimuli, args.settings, args.netlist,
                            args.folder, header=header, corner=args.corner,
                            temp=args.temp, params=params)
    for line in pulse.report(runs, results):
        print(line)


def _vdd_feed(args):
    header = [args.header] if args.header else []
    if not header and args.corner is None:
        raise vdd_feed.FeedError("no model header: give --header, or --corner and "
                                 "--temp, or run under signoff")
    design = sizing.load(args.sizing)
    figures = vdd_feed.measure(design, args.netlist, args.folder, header=header,
                               corner=args.corner, temp=args.temp if not header else None,
                               vdd=args.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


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
    write = commands.add_parser("stimuli", help="write the PWL stimuli of the pulse runs")
    write.add_argument("--settings", default="benches/pulse.toml")
    write.add_argument("--out", default="build/stimuli")
    write.set_defaults(run=_stimuli)
    bench = commands.add_parser("pulse", help="run the pulse bench and print its figures")
    bench.add_argument("--settings", default="benches/pulse.toml")
    bench.add_argument("--stimuli", default="build/stimuli")
    bench.add_argument("--deck", default="benches/pulse.sp")
    bench.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST",
                                                           "build/netlist/channel.spice"))
    bench.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    bench.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/pulse"))
    bench.add_argument("--corner", help="kit section, tt, ss or ff, in place of --header")
    bench.add_argument("--temp", type=float, default=37.0)
    bench.add_argument("--vdd", type=float, default=4.5)
    bench.set_defaults(run=_pulse)
    feed = commands.add_parser("vdd-feed", help="unit source drops on the extracted VDD feed")
    feed.add_argument("--sizing", default="designs/channel.toml")
    feed.add_argument("--netlist", default=os.environ.get(
        "SIGNOFF_NETLIST", "build/signoff/channel/netlists/dac_array.spice"))
    feed.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    feed.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/vdd_feed"))
    feed.add_argument("--corner", help="kit section, tt, ss or ff, in place of --header")
    feed.add_argument("--temp", type=float, default=37.0)
    feed.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "4.5")))
    feed.set_defaults(run=_vdd_feed)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizing.SizingError, placement.PlacementError, stimuli.StimulusError,
            pulse.PulseError, spice.SpiceError, kit.KitError,
            vdd_feed.FeedError) as error:
        print(f"urbane: {error}", file=sys.stderr)
        return 1
    return 0
