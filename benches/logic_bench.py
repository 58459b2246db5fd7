"""Logic bench of the calibration logic"""

import argparse
import json
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "gumtik_cal.sv"
TOP = "gumtik_cal"
SEED = 1


class BenchError(Exception):
    pass


def simulate(folder):
    """Build gumtik_cal in Icarus and run the cocotb tests; the record and the results file."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    record = folder / "logic_record.jsonl"
    results = folder / "results.xml"
    for stale in (record, results):
        stale.unlink(missing_ok=True)

    # Put the tests and the project's package in the simulator's path
    for path in (str(TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    print(f"logic: building {RTL.relative_to(ROOT)} with Icarus", flush=True)
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True)
    except (RuntimeError, OSError, ValueError) as error:
        raise BenchError(f"build failed: {error}") from error

    print("logic: running the cocotb tests at 100 MHz", flush=True)
    try:
        runner.test(test_module="test_gumtik_cal", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), seed=SEED,
                    extra_env={"GUMTIK_LOGIC_RECORD": str(record)})
    except SystemExit as error:
        raise BenchError(f"simulation ended with status {error.code}") from error
    except (RuntimeError, OSError) as error:
        raise BenchError(f"simulation failed: {error}") from error
    return record, results


def read_results(record, results):
    """Each test's entry, after checking that every test ran to its end."""
    if not results.is_file():
        raise BenchError("no results file: the simulation ended early")
    cases = ElementTree.parse(results).getroot().findall(".//testcase")
    failed_cases = [case.get("name") for case in cases
                    if case.find("failure") is not None or case.find("error") is not None]
    if not cases:
        raise BenchError("the results file lists no test")

    entries = []
    if record.is_file():
        entries = [json.loads(line) for line in record.read_text().splitlines() if line.strip()]
    if len(entries) != len(cases):
        raise BenchError(f"{len(cases)} tests ran but {len(entries)} recorded their checks")

    # Treat a test that failed with no failed check as a crash
    failing_entries = [entry for entry in entries if entry["failed"]]
    if len(failing_entries) != len(failed_cases):
        raise BenchError(f"tests failed outside their checks: {', '.join(failed_cases)}")
    return entries


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or arguments.folder
    if not folder:
        print("logic: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        entries = read_results(*simulate(folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Report each test, then the figures
    for entry in entries:
        print(f"logic: {entry['test']}: {entry['checks']} checks, {len(entry['failed'])} failed", flush=True)
        for message in entry["failed"]:
            print(f"logic:   {message}")
    for entry in entries:
        for label, cal_before, cal_after in entry.get("first_code_cal", []):
            print(f"logic: {entry['test']} {label}: first code after done launched with cal "
                  f"{cal_before} before its edge and {cal_after} after it")

    failures = sum(len(entry["failed"]) for entry in entries)
    times = [entry["calibration_us"] for entry in entries if "calibration_us" in entry]
    print(f"logic: {sum(entry['checks'] for entry in entries)} checks in {len(entries)} tests")
    if not times:
        print(f"failures = {failures}")
        print("logic: no calibration finished after reset release, so its time is unknown", file=sys.stderr)
        return 1
    print(f"calibration_us = {max(times):.3f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
