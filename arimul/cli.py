"""The arimul command line."""

import argparse
import sys

from .errors import InputError

DEFAULT_SPEC = "specs/ldo.yaml"
DEFAULT_SIZING = "designs/ldo.sizing.yaml"


def _check(args):
    from . import spec
    s = spec.load(args.spec)
    print(f"{args.spec}: block {s['block']} on {s['kit']}: {len(s['limits'])} limits, {len(s['corners'])} corners")


def _render(args):
    from . import render
    for path in render.render_all(args.spec, args.sizing, args.out):
        print(f"wrote {path}")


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
