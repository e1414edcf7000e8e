import sys

from . import benches, figures, raw


def main(arguments):
    if len(arguments) != 1:
        print(f"usage: python3 -m measure BENCH   (BENCH one of {', '.join(benches.NAMES)})", file=sys.stderr)
        return 2
    try:
        results = benches.measure(arguments[0])
    except (figures.FigureError, raw.RawError) as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main(sys.argv[1:]))
