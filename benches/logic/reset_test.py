"""Reset test of the calibration logic in Icarus Verilog: outputs unknown after reset."""

import argparse
import os
import re
import sys
from pathlib import Path

from logic_bench import BenchError, icarus

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "isabo_cal.sv"
TESTBENCH = Path(__file__).resolve().parent / "tb_isabo_cal_reset.sv"
OUTPUTS = ("TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]", "H", "TRIM_ON", "SWAP", "COMP_EN", "DONE")
INSTANCES = ("on", "off", "standby", "released")
SAMPLES = 5
SAMPLE = re.compile(r"^sample (\d+) (\w+) ([01xz]+)$")


# the reset test shares the Icarus runner and its error with the logic bench
ResetError = BenchError


def parse(text):
    """{(sample, instance): bits} from the testbench's output, which must be complete."""
    found = {}
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "finish":
        raise ResetError("the reset testbench did not finish")
    for line in lines[:-1]:
        match = SAMPLE.match(line)
        if not match:
            raise ResetError(f"unreadable line {line!r} from the reset testbench")
        number, instance, bits = int(match.group(1)), match.group(2), match.group(3)
        if instance not in INSTANCES or len(bits) != len(OUTPUTS) or (number, instance) in found:
            raise ResetError(f"unexpected sample {line!r}")
        found[(number, instance)] = bits
    wanted = {(number, instance) for number in range(SAMPLES) for instance in INSTANCES}
    if set(found) != wanted:
        raise ResetError(f"samples {sorted(found)}, expected {sorted(wanted)}")
    return found


def unknown(samples):
    """Output bits that read x or z in any sample, with where they did."""
    seen = {}
    for (number, instance), bits in sorted(samples.items()):
        for name, bit in zip(OUTPUTS, bits):
            if bit in "xz":
                seen.setdefault(name, []).append(f"{instance} sample {number}: {bit}")
    return seen


def simulate(rtl, folder):
    return parse(icarus(TESTBENCH, rtl, folder).stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="outputs of isabo_cal left unknown by reset")
    parser.add_argument("--rtl", default=str(RTL), help="calibration logic to simulate")
    arguments = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) if signoff_dir else ROOT / "build" / "logic_reset"
    try:
        seen = unknown(simulate(arguments.rtl, folder))
    except ResetError as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 2
    for name, where in seen.items():
        print(f"unknown: {name} ({', '.join(where[:3])})", file=sys.stderr)
    print(f"unknown_outputs = {len(seen)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
