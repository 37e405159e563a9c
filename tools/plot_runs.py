import argparse


def arguments(description, runs_help, runs, out):
    """The command line of a plot drawn from one bench's run folders."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--runs", default=runs, help=runs_help)
    parser.add_argument("--out", default=out)
    return parser.parse_args()


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot
