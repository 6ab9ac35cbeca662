import argparse
import sys

from .build import BuildError, build
from .request import RequestError, load, ring_kind


def main(argv=None):
    parser = argparse.ArgumentParser(prog="waitlessrf")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="read and check requests, build nothing")
    check.add_argument("requests", nargs="+")
    ring = commands.add_parser("ring", help="print the kind of tap ring that a request's cell carries")
    ring.add_argument("request")
    make = commands.add_parser("build", help="build every view of a request into the build folder")
    make.add_argument("request")
    make.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "check":
            for path in arguments.requests:
                load(path)
        elif arguments.command == "ring":
            print(ring_kind(arguments.request))
        else:
            build(arguments.request, arguments.build)
    except (RequestError, BuildError) as error:
        print(f"waitlessrf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
