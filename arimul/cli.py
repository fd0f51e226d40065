"""The arimul command line."""

import argparse
import sys

from .errors import InputError

DEFAULT_SPEC = "specs/ldo.yaml"
DEFAULT_SIZING = "designs/ldo.sizing.yaml"
DEFAULT_TABLES = "build/lut"


def _check(args):
    from . import spec
    s = spec.load(args.spec)
    print(f"{args.spec}: block {s['block']} on {s['kit']}: {len(s['limits'])} limits, {len(s['corners'])} corners")


def _render(args):
    from . import render
    for path in render.render_all(args.spec, args.sizing, args.out):
        print(f"wrote {path}")


def _lut(args):
    from . import lut
    forwarded = ["--out", args.out, "--kit", args.kit]
    if args.workers:
        forwarded += ["--workers", str(args.workers)]
    for option in ("devices", "corners", "temps"):
        if getattr(args, option):
            forwarded += [f"--{option}"] + [str(v) for v in getattr(args, option)]
    status = lut.main(forwarded)
    if status:
        raise SystemExit(status)


def _size(args):
    from . import size
    try:
        sizing = size.size(args.spec, args.tables, workers=args.workers)
    except size.Refused as e:
        raise InputError(args.spec, "sizing", str(e)) from None
    size.write(sizing, args.out, args.spec, args.tables)
    print(f"wrote {args.out}")


def _predict(args):
    from . import sizing as sizingmod
    from . import size
    from . import spec as specmod
    spec = specmod.load(args.spec)
    sizing = sizingmod.load(args.sizing)
    where = f"{args.corner}, {args.temp:g} C, VIN {args.vin:g} V"
    try:
        if args.load is None:
            summary, each = size.sweep_prediction(spec, sizing, args.tables, args.corner, args.temp, args.vin)
        else:
            figures = size.point_prediction(spec, sizing, args.tables, args.corner, args.temp, args.vin,
                                            args.load)
    except size.Refused as e:
        raise InputError(args.sizing, "prediction", str(e)) from None

    # Print one load's figures
    if args.load is not None:
        print(f"{where}, load {args.load:g} A")
        for name in ("pm_deg", "gm_db", "crossings", "ugf_hz", "zeta", "f_pair_hz", "ceq_pf", "p1_hz", "p2_hz",
                     "zero_hz", "pm_eq6_deg", "vout_v"):
            value = figures[name]
            print(f"{name} = {'none' if value is None else f'{value:.6g}'}")
        return

    # Print the sweep, each load and then its least figures
    print(f"{where}, {summary['loads']} loads from {each[0][0]:g} to {each[-1][0]:g} A")
    print(f"{'load_a':>12} {'pm_deg':>8} {'gm_db':>8} {'crossings':>9} {'zeta':>7} {'f_pair_hz':>11}")
    for load, fig in each:
        gm = "none" if fig["gm_db"] is None else f"{fig['gm_db']:.2f}"
        print(f"{load:12.4g} {fig['pm_deg']:8.2f} {gm:>8} {fig['crossings']:9d} {fig['zeta']:7.3f} "
              f"{fig['f_pair_hz']:11.4g}")
    for name in ("pm_min_deg", "at_load_a", "crossings_max", "zeta_min", "zeta_at_load_a", "f_pair_hz"):
        print(f"{name} = {summary[name]:.6g}")


def main(argv=None):
    # Parse the command
    p = argparse.ArgumentParser(prog="arimul", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)
    c = sub.add_parser("check", help="read a specification and report what it holds")
    c.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    c.set_defaults(func=_check)
    r = sub.add_parser("render", help="render netlists, benches and layout scripts")
    r.add_argument("--spec", default=DEFAULT_SPEC)
    r.add_argument("--sizing", default=DEFAULT_SIZING)
    r.add_argument("--out", default=".", help="output folder (default: the project's root)")
    r.set_defaults(func=_render)
    t = sub.add_parser("lut", help="make the gm/ID tables")
    t.add_argument("--out", default=DEFAULT_TABLES)
    t.add_argument("--kit", default="sky130A")
    t.add_argument("--workers", type=int, default=0)
    t.add_argument("--devices", nargs="+", help="a subset of the devices (default: every one)")
    t.add_argument("--corners", nargs="+", help="FET corners (default: tt ss ff; sf and fs on request)")
    t.add_argument("--temps", nargs="+", type=int, help="temperatures in C (default: -40 27 85)")
    t.set_defaults(func=_lut)
    s = sub.add_parser("size", help="size the LDO of a specification and write the sizing file")
    s.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    s.add_argument("--tables", default=DEFAULT_TABLES)
    s.add_argument("--out", default="build/size/ldo.sizing.yaml")
    s.add_argument("--workers", type=int, default=0)
    s.set_defaults(func=_size)
    q = sub.add_parser("predict", help="the model's margins, damping and Ceq at one load or over the load sweep")
    q.add_argument("--spec", default=DEFAULT_SPEC)
    q.add_argument("--sizing", default=DEFAULT_SIZING)
    q.add_argument("--tables", default=DEFAULT_TABLES)
    q.add_argument("--corner", required=True)
    q.add_argument("--temp", type=float, required=True)
    q.add_argument("--vin", type=float, required=True)
    q.add_argument("--load", type=float, help="load current (A); without it, every load of the sweep")
    q.set_defaults(func=_predict)
    args = p.parse_args(argv)

    # Refuse bad input with status 2
    try:
        args.func(args)
    except InputError as e:
        print(f"arimul: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
