# ============================================================================
# antenna.py: the kit's antenna rules on one cell
# ============================================================================
import argparse
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

KIT = "ihp-sg13g2"


class Fail(Exception):
    pass


# ---- Markers in the report ---------------------------------------------------

def judge(cell, report):
    import klayout.rdb as rdb

    if not report.is_file() or report.stat().st_size == 0:
        raise Fail(f"no report: {report} is missing or empty")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise Fail(f"{report} does not read: {str(error).splitlines()[0]}")
    if database.top_cell_name != cell:
        raise Fail(f"{report} is the report of '{database.top_cell_name}', not {cell}")
    rules = sum(1 for _ in database.each_category())
    if rules == 0:
        raise Fail(f"{report} holds no rule")

    markers = Counter()
    for item in database.each_item():
        markers[database.category_by_id(item.category_id()).name()] += 1
    return database.num_items(), rules, markers


def summary(count, rules, markers):
    if count == 0:
        return f"0 markers, {rules} rules"
    listed = ", ".join(f"{name} {n}" for name, n in sorted(markers.items()))
    return f"{count} marker{'' if count == 1 else 's'}: {listed}"


# ---- Kit run -----------------------------------------------------------------

def run(cell, gds, run_dir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Fail("PDK_ROOT is not set")
    script = Path(pdk_root) / KIT / "libs.tech/klayout/tech/drc/run_drc.py"
    for path in (script, gds):
        if not path.is_file():
            raise Fail(f"no such file: {path}")

    # Results of an earlier run are removed, so the verdict reads this run's only.
    run_dir.mkdir(parents=True, exist_ok=True)
    for pattern in ("*.lyrdb", "*.log", "run_drc.out"):
        for old in run_dir.glob(pattern):
            old.unlink()

    out = run_dir / "run_drc.out"
    with open(out, "w") as stream:
        code = subprocess.call(
            [sys.executable, str(script), f"--path={gds}", f"--topcell={cell}",
             f"--run_dir={run_dir}", "--antenna_only"],
            stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise Fail(f"run_drc.py exited {code} and wrote {len(reports)} reports, not 1; output in {out}")
    count, rules, markers = judge(cell, reports[0])

    # run_drc.py exits 1 on a violation; any other pairing is a broken run.
    if (code, count > 0) not in ((0, False), (1, True)):
        raise Fail(f"run_drc.py exited {code} with {count} markers in its report; output in {out}")
    return count, rules, markers


# ---- Command line ------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="antenna.py")
    steps = parser.add_subparsers(dest="step", required=True)
    do_run = steps.add_parser("run", help="run the kit's antenna rules, then count the markers")
    do_run.add_argument("cell")
    do_run.add_argument("gds")
    do_run.add_argument("run_dir")
    do_judge = steps.add_parser("judge", help="count the markers of a report")
    do_judge.add_argument("cell")
    do_judge.add_argument("report")
    args = parser.parse_args()

    try:
        if args.step == "run":
            count, rules, markers = run(args.cell, Path(args.gds).resolve(), Path(args.run_dir).resolve())
        else:
            count, rules, markers = judge(args.cell, Path(args.report))
    except Fail as failure:
        print(f"antenna {args.cell}: FAIL ({failure})")
        return 1
    except Exception as error:
        print(f"antenna {args.cell}: FAIL (crash: {type(error).__name__}: {error})")
        return 1
    verdict = "PASS" if count == 0 else "FAIL"
    print(f"antenna {args.cell}: {verdict} ({summary(count, rules, markers)})")
    return 0 if count == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
