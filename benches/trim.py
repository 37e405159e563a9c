import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rosterbias import bench, measure

TARGET = 10e-6


def main():
    env = bench.environment()

    # PRODUCTION TRIM
    codes, readings = bench.production_trim(env)
    bench.print_trim(codes, readings)

    # ALL OUTPUTS AT THE CHOSEN CODES
    (outputs,) = bench.settled_run(env, "trim_check", "outputs at the picked codes",
                                   [(bench.ROOM_C, codes.value_code, codes.tc_code, bench.TEST_VDD)], bench.OUTPUTS)
    error = measure.worst_error_pct(outputs, TARGET)
    for output, current in enumerate(outputs):
        print(f"iout{output}_trimmed_ua = {current * 1e6:.6g}")

    # DESIGN-REVIEW CHECKS
    # The output must rise from code 15 to 16 to 17, and the core must run.
    room = readings["room"]
    rising = room[15, 4][0] < room[16, 4][0] < room[17, 4][0]
    currents = [current for current, _ in room.values()]
    running = min(currents + outputs) > bench.OUTPUT_FLOOR
    print(f"code_rising = {int(rising)}")
    if not (rising and running):
        error = 1000
    print(f"iout_error_pct = {error:.6g}")


if __name__ == "__main__":
    main()
