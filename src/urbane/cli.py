# -----------------------------------------------------------------------------
# cli.py   The urbane command
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import (crossings, floorplan, kit, mc500, netlist, optimise, pelgrom, placement, pulse, remeasure,
               saturation, sizing, spice, stimuli, vdd_feed)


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
    runs = pulse.runs_of(stimuli.load(args.settings), args.bench)
    results = pulse.measure(runs, args.deck, args.stimuli, args.settings, args.netlist,
                            args.folder, header=header, corner=args.corner,
                            temp=args.temp, params=params)
    for line in pulse.report(runs, results, benches=(args.bench,)):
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


def _saturation(args):
    if not args.folder:
        raise saturation.SaturationError("no run folder: give --folder or run under signoff")
    margins = saturation.measure(args.folder)
    print(f"cascode_margin = {saturation.least(margins).value:.6g}")


def _grid_sizing(args):
    params = optimise.committed_params()
    for name in ("unit_width", "unit_length"):
        choices = next(v.choices for v in optimise.VARIABLES if v.name == name)
        params[name] = min(choices) if args.end == "smallest" else max(choices)
    title = f"{Path(args.out).name}   Committed sizing, unit at the grid's {args.end}"
    print(optimise.write_candidate(params, args.out, title=title))


CROSSING_OPTIONS = ("netlist", "limits", "config", "settings", "stimuli", "benches",
                    "folder", "doc", "workers")


def _crossings(args):
    options = " ".join(f"--{name} {getattr(args, name)}" for name in CROSSING_OPTIONS)
    command = f"{os.path.relpath(sys.executable)} -m urbane crossings {options}"
    report = crossings.run(args.netlist, args.limits, args.config, args.settings,
                           args.stimuli, args.benches, args.folder, args.workers,
                           command, sorted(os.sched_getaffinity(0)))
    with open(args.doc, "w") as page:
        page.write(crossings.page(report))
    for row, worst in crossings.worst_rows(report):
        print(f"{row.name} = {worst.value:.6g} {row.unit} at {worst.corner}, "
              f"{worst.status()} ({row.limit()})")
    print(args.doc)
    binding = [v for v in report.misses() if not v.row.stretch]
    if binding:
        raise crossings.CrossingError(f"{len(binding)} figures miss their limit, "
                                      f"see {args.doc}")


def _pelgrom(args):
    design = sizing.load(args.sizing)
    model = pelgrom.build(design, args.folder)
    for line in pelgrom.report(model):
        print(line)
    comparisons = []
    pairs = []
    if args.samples:
        found = pelgrom.pair_runs(model, args.folder, samples=args.samples)
        if args.write_fixtures:
            pelgrom.write_pair_fixture(pelgrom.PAIR_FIXTURE, found,
                                       f"python -m urbane pelgrom --samples {args.samples} "
                                       f"--write-fixtures")
            print(pelgrom.PAIR_FIXTURE)
        pairs.append(("Unit sigma, hand against the unit pair", found))
    if args.fixtures:
        pairs.append(("Unit sigma, hand against the stored unit pair",
                      pelgrom.read_pair_fixture()))
    for title, found in pairs:
        held = pelgrom.pair_comparisons(model, found)
        for line in pelgrom.pair_lines(model, found, held) + \
                pelgrom.comparison_lines(title, held):
            print(line)
        comparisons += held
    tables = []
    if args.channel:
        if args.corner not in model.corners:
            raise pelgrom.PelgromError(f"no corner {args.corner} in the limits")
        corner = model.corners[args.corner]
        samples = pelgrom.channel_samples(corner, args.netlist, args.folder, args.channel)
        if args.write_fixtures:
            pelgrom.write_channel_fixture(pelgrom.CHANNEL_FIXTURE, corner, args.netlist, samples,
                                          f"python -m urbane pelgrom --channel {args.channel} "
                                          f"--netlist {args.netlist} --corner {args.corner} "
                                          f"--write-fixtures")
            print(pelgrom.CHANNEL_FIXTURE)
        run = f"{pelgrom.DNL_DECK.name} on {args.netlist}, {args.corner}, seeds 1 to {args.channel}"
        tables.append(("Channel schematic samples",
                       pelgrom.sample_rows(args.corner, Path(args.netlist).name, samples, run)))
    if args.fixtures:
        tables.append(("Stored channel schematic samples", pelgrom.read_channel_fixture()))
    if args.against:
        tables.append(("Sign-off rows", pelgrom.read_rows(args.against)))
    for title, table in tables:
        found = pelgrom.row_comparisons(design, table, model.sigmas)
        for line in pelgrom.row_lines(design, table, model.sigmas, title) + \
                pelgrom.comparison_lines(f"{title}, hand against Monte Carlo", found):
            print(line)
        comparisons += found
    if comparisons:
        pelgrom.check(comparisons)
        print(f"pelgrom: {len(comparisons)} figures within their limits of Monte Carlo")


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
    bench = commands.add_parser("pulse", help="run a pulse bench and print its figures")
    bench.add_argument("--bench", default="pulse", choices=tuple(pulse.BENCHES),
                       help="the bench of signoff/channel.toml, which sets the runs")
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
    margin = commands.add_parser("saturation",
                                 help="least cascode and VCP stack margin of a dnl run")
    margin.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="the dnl run's folder, with its run.sp")
    margin.set_defaults(run=_saturation)
    cross = commands.add_parser("crossings", help="the corner crossings on the extracted channel")
    cross.add_argument("--netlist", default="build/signoff/channel/netlists/channel.spice")
    cross.add_argument("--limits", default="signoff/channel.limits.toml")
    cross.add_argument("--config", default="signoff/channel.toml")
    cross.add_argument("--settings", default="benches/pulse.toml")
    cross.add_argument("--stimuli", default="build/stimuli")
    cross.add_argument("--benches", default="benches")
    cross.add_argument("--folder", default="build/crossings")
    cross.add_argument("--doc", default="doc/crossings.md")
    cross.add_argument("--workers", type=int, default=crossings.MOST_WORKERS)
    cross.set_defaults(run=_crossings)
    hand = commands.add_parser("pelgrom", help="hand mismatch model of the unit DAC")
    hand.add_argument("--sizing", default="designs/channel.toml")
    hand.add_argument("--folder", default="build/pelgrom")
    hand.add_argument("--samples", type=int, default=0,
                      help="unit pair Monte Carlo samples at ss_cold and tt, seeds 1 to N")
    hand.add_argument("--against", help="the sign-off's spec/values.csv to compare with")
    hand.add_argument("--channel", type=int, default=0,
                      help="dnl bench samples on the channel netlist, seeds 1 to N")
    hand.add_argument("--netlist", default="build/netlist/channel.spice")
    hand.add_argument("--corner", default="ss_cold", help="corner of the channel samples")
    hand.add_argument("--write-fixtures", action="store_true",
                      help="store the runs of --samples and --channel in tests/fixtures/pelgrom")
    hand.add_argument("--fixtures", action="store_true",
                      help="compare with the runs stored in tests/fixtures/pelgrom")
    hand.set_defaults(run=_pelgrom)
    carlo = commands.add_parser("mc500", help="mismatch Monte Carlo of the dnl bench")
    mc500.add_arguments(carlo)
    carlo.set_defaults(run=mc500.main)
    size = commands.add_parser("size", help="search the sizing, least area or the front")
    optimise.add_arguments(size)
    size.set_defaults(run=optimise.main_size)
    again = commands.add_parser("remeasure", help="measure the best sizing again in fresh runs")
    remeasure.add_arguments(again)
    again.set_defaults(run=remeasure.main_remeasure)
    plan = commands.add_parser("floorplan", help="the channel's box from the sizing")
    floorplan.add_arguments(plan)
    plan.set_defaults(run=floorplan.main)
    ends = commands.add_parser("grid-sizing",
                               help="the committed sizing with the unit at a grid end")
    ends.add_argument("--end", choices=("smallest", "largest"), required=True)
    ends.add_argument("--out", required=True)
    ends.set_defaults(run=_grid_sizing)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizing.SizingError, placement.PlacementError, stimuli.StimulusError,
            pulse.PulseError, spice.SpiceError, kit.KitError,
            vdd_feed.FeedError, crossings.CrossingError, mc500.MonteCarloError,
            pelgrom.PelgromError, optimise.OptimiseError,
            remeasure.RemeasureError, saturation.SaturationError,
            floorplan.FloorplanError) as error:
        print(f"urbane: {error}", file=sys.stderr)
        return 1
    return 0
