#!/usr/bin/env python3
import argparse
import json
import os
import shutil
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = [ROOT / "rtl" / name for name in ("sequencer_top.sv", "always_on.sv", "sequencer.sv", "clock_gate.sv")]
TOPLEVEL = "sequencer_top"
TESTS = (
    "test_wake_design",
    "test_sleep_entry",
    "test_rail_start",
    "test_wake_ranges",
    "test_rewake_charged",
    "test_pd_in_every_state",
    "test_vpp_ok_stuck",
    "test_dead_reference",
    "test_clock_stopped",
    "test_reset_in_every_state",
    "test_random_order",
)
SEED = 1
# Cases that fail on this design, with the reason. They are printed and counted apart from failures.
LISTED_MISSES = {
    "vref_zero": "VREF at 0 V, under the datasheet's range, gives READY with VPP near 0.45 V (review RV6); "
                 "the sequencer sees only vpp_ok and cannot tell it from a re-wake with the rail charged",
}
# The model steps small matrices, where BLAS threads only cost CPU time.
ONE_THREAD = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}


class BenchError(Exception):
    pass


def read_results(results_xml):
    """Names of the test cases in a cocotb results file."""
    if not Path(results_xml).is_file():
        raise BenchError(f"no results file {results_xml}")
    try:
        root = ElementTree.parse(results_xml).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled results file {results_xml}: {error}") from None
    return {case.get("name") for case in root.iter("testcase")}


def read_records(path):
    """Case records and the names of the tests that ran to their end."""
    if not Path(path).is_file():
        raise BenchError(f"no record file {path}")
    cases, complete = [], set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            if entry.get("complete") is True:
                complete.add(entry["test"])
            else:
                cases.append({"case": entry["case"], "checks": int(entry["checks"]),
                              "failed": list(entry["failed"]), "messages": list(entry["messages"]),
                              "notes": [str(note) for note in entry.get("notes", [])]})
        except (ValueError, KeyError, TypeError, AttributeError):
            raise BenchError(f"{path}:{number}: unreadable record") from None
    return cases, complete


def failures(ran, cases, complete, expected=TESTS, listed=LISTED_MISSES):
    """Failed checks over every case not listed as a miss, and the listed cases that failed.

    Every expected test must have run to its end. A listed case that passes counts as a failure,
    so the list is kept to the cases that really fail.
    """
    missing = [name for name in expected if name not in ran or name not in complete]
    if missing:
        raise BenchError(f"tests that did not run to their end: {', '.join(missing)}")
    if not cases:
        raise BenchError("no case records")
    total, misses = 0, 0
    for case in cases:
        if case["case"] not in listed:
            total += len(case["failed"])
        elif case["failed"]:
            misses += 1
        else:
            total += 1
    return total, misses


def run(build_dir, tests=TESTS):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    record = build_dir / "records.jsonl"
    results = build_dir / "results.xml"
    for stale in (record, results):
        stale.unlink(missing_ok=True)

    # The simulator's Python finds the test module here and the model at the root.
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=True,
                     log_file=build_dir / "build.log")
        runner.test(hdl_toplevel=TOPLEVEL, test_module="test_sequencer", testcase=list(tests),
                    build_dir=build_dir, test_dir=build_dir, results_xml=str(results), seed=SEED,
                    extra_env={"SEQUENCER_RECORD": str(record), **ONE_THREAD}, log_file=build_dir / "sim.log")
    except Exception as error:
        raise BenchError(f"Icarus run failed ({error}), see {build_dir}") from None

    cases, complete = read_records(record)
    total, misses = failures(read_results(results), cases, complete, tests)
    for case in cases:
        status = "passed" if not case["failed"] else "FAILED " + ", ".join(case["failed"])
        if case["case"] in LISTED_MISSES:
            status += " (listed miss)" if case["failed"] else " (listed miss that passes, take it off the list)"
        print(f"case {case['case']}: {case['checks']} rules checked, {status}")
        for message in case["messages"]:
            print(f"    {message}")
        for note in case["notes"]:
            print(f"    {note}")
    for name, reason in LISTED_MISSES.items():
        if tests == TESTS and not any(case["case"] == name for case in cases):
            raise BenchError(f"listed miss {name} did not run")
        print(f"listed miss {name}: {reason}")
    return total, misses


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of the sequencer around the loop model")
    default = Path(os.environ["SIGNOFF_DIR"]) / "cocotb" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/cocotb"
    parser.add_argument("--build-dir", default=str(default))
    parser.add_argument("--test", action="append", choices=TESTS, help="run only these tests, while working")
    args = parser.parse_args()
    try:
        total, misses = run(args.build_dir, tuple(args.test or TESTS))
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    print(f"listed_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
