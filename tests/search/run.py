#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  search bench: build, run the seeds, print the figures
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
sys.path += [str(ROOT), str(BENCH)]

from cocotb_tools.runner import get_runner  # noqa: E402

from gourdpulse.model import LEAKAGES, params_path  # noqa: E402
from gourdpulse.search import (BENCH_COUNTS, COMPRESSION, START_CODES, cases, figures, read_records,  # noqa: E402
                               read_results)

# The model's frames are independent samples, so the bench shortens every
# frame, wait and reset tenfold (BENCH_COUNTS). The reset test and the flow
# keep the product's counts.


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=20, help="seeds at each leakage")
    parser.add_argument("--jobs", type=int, default=4, help="parallel simulations, at most 4")
    parser.add_argument("--params-dir", default="gourdpulse", help="folder of the model's parameter files")
    parser.add_argument("--corner", default="tt", help="corner of the parameter files")
    parser.add_argument("--out", default="build/search")
    return parser.parse_args()


def simulate(start, chosen, params, out):
    folder = out / f"start_{start}"
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "gp_logic.sv", BENCH / "search_top.sv"],
        hdl_toplevel="search_top",
        parameters={"START_CODE": start, **BENCH_COUNTS},
        build_args=["-g2012"],
        build_dir=folder,
        timescale=("1ns", "1ps"),
        always=True,
        log_file=folder / "build.log",
    )
    record = folder / "records.jsonl"
    record.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(
        test_module="search_bench",
        hdl_toplevel="search_top",
        build_dir=folder,
        test_dir=folder,
        results_xml=str(results),
        extra_env={
            "SEARCH_CASES": json.dumps(chosen),
            "SEARCH_COMPRESSION": str(COMPRESSION),
            "SEARCH_START_CODE": str(start),
            "SEARCH_PARAMS": json.dumps(params),
            "SEARCH_RECORD": str(record),
        },
        log_file=folder / "test.log",
    )
    tests, failed = read_results(results)
    if tests != len(chosen):
        raise ValueError(f"{results}: {tests} tests run, {len(chosen)} expected")
    return failed, read_records(record, [case["name"] for case in chosen])


def main():
    args = arguments()
    if not 1 <= args.jobs <= 4:
        sys.exit("run.py: --jobs takes 1 to 4")
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    params = {name: str(params_path((ROOT / args.params_dir).resolve(), args.corner, name)) for name in LEAKAGES}
    missing = [path for path in params.values() if not Path(path).is_file()]
    if missing:
        sys.exit(f"run.py: no model parameter file {missing[0]}")
    if importlib.util.find_spec("gourdpulse.model") is None:
        sys.exit("run.py: the behavioural model gourdpulse.model is missing")
    table = cases(args.seeds)

    # ---- one build and one simulation per start code ----
    groups = {start: [case for case in table if case["start"] == start] for start in START_CODES}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {start: pool.submit(simulate, start, chosen, params, out) for start, chosen in groups.items() if chosen}
        outcome = {start: job.result() for start, job in jobs.items()}

    failed = sum(count for count, _ in outcome.values())
    records = [record for _, group in outcome.values() for record in group]
    for name, value in figures(records).items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    if failed:
        print(f"run.py: {failed} of {len(records)} seeds failed, see {out}/start_*/test.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
