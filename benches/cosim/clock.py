"""Clock and reset table for the logic's d_source"""

import argparse
import sys

TICK_PS = 97656.25
EDGE_PS = 600.0
RELEASE_PS = 20000600.0


def rows(stop_ps, tick_ps=TICK_PS, edge_ps=EDGE_PS, release_ps=RELEASE_PS):
    """Lines of time, CLK and RST_N, from t = 0 to stop_ps.

    CLK rises edge_ps into each period and falls half a period later. RST_N
    is released once, at release_ps.
    """
    events = [(0.0, "0s", "0s")]
    period = 0
    while True:
        start = edge_ps + period * tick_ps
        if start > stop_ps:
            break
        events.append((start, "1s", None))
        events.append((start + tick_ps / 2, "0s", None))
        period += 1
    events.append((release_ps, None, "1s"))
    events.sort(key=lambda event: event[0])

    # carry each level forward, so that every line gives both
    lines, clock, reset = [], "0s", "0s"
    for time, new_clock, new_reset in events:
        clock = new_clock or clock
        reset = new_reset or reset
        if lines and lines[-1][0] == time:
            lines[-1] = (time, clock, reset)
        else:
            lines.append((time, clock, reset))
    return [f"{time:.3f}p {clock} {reset}" for time, clock, reset in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the d_source table of the logic's clock and reset")
    parser.add_argument("stop_us", type=float, help="length of the table in microseconds")
    args = parser.parse_args(argv)
    if args.stop_us * 1e6 <= RELEASE_PS:
        parser.error("the table must run past the reset release at 20.0006 us")
    print("* time CLK RST_N")
    print("\n".join(rows(args.stop_us * 1e6)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
