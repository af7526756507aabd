#!/usr/bin/env python3
"""Tables of the crossings run for doc/crossings.rst: crossings_table.py [RUN_FOLDER] [BENCH ...]

RUN_FOLDER is the spec folder of `signoff run benches/crossings.toml`
(default build/signoff/crossings/spec); with BENCH names, only those tables."""

import re
import sys
from pathlib import Path

CORNERS = ("sf_cold", "sf_hot", "fs_cold", "fs_hot", "fast_hot_low", "slow_cold_high",
           "slow_fast_passives", "fast_slow_passives")
FIGURES = {
    "column": ("residual_mv", "settle_us", "done_us", "iq_ua"),
    "core_loop": ("pm_deg", "pm_phase2_deg", "ugf_mhz"),
    "core_hold": ("residual_mv",),
    "comparator": ("errors", "offset_mv", "on_ua", "noise_uv"),
    "trim_dac": ("unit_na", "common_mode_na", "avg_ua"),
    "level_shifters": ("errors", "up_rise_ns", "up_fall_ns", "static_na"),
    "logic_cosim": ("errors", "done_us", "done_short_us"),
    "core_loop_shared": ("pm_shared_deg", "ugf_shared_mhz"),
    "standby": ("standby_na", "vddd_na", "droop_mv", "wake_residual_mv", "errors"),
    "gamma": ("string_ma", "tap32_ohm", "path_kohm_worst", "shared_error_mv", "errors"),
    "phase_driver": ("rise_ns", "fall_ns", "gap_ns", "errors"),
    "bias_master": ("column_ua", "headroom_v", "standby_columns_na", "wake_us", "errors"),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
STALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def figures(run):
    values = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def cell(run, values, name):
    if not run.is_dir():
        return "not run"
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").is_file() else ""
    stall = STALL.search(log)
    if stall:
        first = name == FIGURES[run.parent.name][0]
        return f"stalled at {float(stall.group(1)) * 1e6:.3f} us" if first else "voided"
    if name not in values:
        return "no value"
    return f"{values[name]:.4g}"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/crossings/spec")
    if not folder.is_dir():
        raise SystemExit(f"crossings_table: no run folder {folder}")
    benches = sys.argv[2:] or list(FIGURES)
    unknown = [bench for bench in benches if bench not in FIGURES]
    if unknown:
        raise SystemExit(f"crossings_table: no table for {', '.join(unknown)}")
    for bench in benches:
        names = FIGURES[bench]
        print(f".. list-table:: {bench}")
        print("   :header-rows: 1")
        print()
        print("   * - corner")
        for name in names:
            print(f"     - {name}")
        for corner in CORNERS:
            run = folder / bench / corner
            values = figures(run) if run.is_dir() else {}
            print(f"   * - {corner}")
            for name in names:
                print(f"     - {cell(run, values, name)}")
        print()


if __name__ == "__main__":
    main()
