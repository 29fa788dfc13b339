"""Power-up test of etaclamp_ctrl in Icarus, on the RTL and on the synthesised netlist."""

import sys

from ctrl_bench import BENCHES, BenchError, run_folder, run_views, views


def main():
    try:
        bench_files = [BENCHES / "reset_tb.sv"]
        checks, unknown = run_views(run_folder("ctrl_reset"), "etaclamp_ctrl_reset_tb", bench_files, "unknown", views())
    except (OSError, BenchError) as error:
        print(f"ctrl_reset: {error}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
