import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rosterbias import bench, measure, trim

CODES = [15, 16, 17]
TARGET = 10e-6


def main():
    env = bench.environment()

    # READINGS AROUND THE MID CODE
    readings = bench.room_trim(env, CODES)
    for code, reading in zip(CODES, readings):
        print(f"iout0_code{code}_ua = {reading * 1e6:.6g}")

    # PRODUCTION TRIM
    chosen = trim.pick_code(readings[1], trim.DESIGN)
    print(f"trim_code = {chosen}")

    # ALL OUTPUTS AT THE CHOSEN CODE
    deck = bench.top_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], 3.3,
                          "option temp=27\n" + bench.settled_outputs("trimmed"), code=chosen)
    log = bench.run_ngspice(deck, env["SIGNOFF_DIR"], "trim_check")
    outputs = bench.figures(log, [f"trimmed_iout{output}" for output in range(4)])
    error = measure.worst_error_pct(outputs, TARGET)
    for output, current in enumerate(outputs):
        print(f"iout{output}_trimmed_ua = {current * 1e6:.6g}")

    # DESIGN-REVIEW CHECKS
    # The output must rise from code 15 to 16 to 17, and the core must run.
    rising = readings[0] < readings[1] < readings[2]
    running = min(readings + outputs) > bench.OUTPUT_FLOOR
    print(f"code_rising = {int(rising)}")
    if not (rising and running):
        error = 1000
    print(f"iout_error_pct = {error:.6g}")


if __name__ == "__main__":
    main()
