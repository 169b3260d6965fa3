# ============================================================================
# kitlvs.py: the kit's LVS on one cell, strict port mode
# ============================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT       = "ihp-sg13g2"
HEADER    = "#%lvsdb-klayout"
PASS_LINE = "Congratulations! Netlists match."
FAIL_LINE = "Netlists don't match"

# Error entries of the cross-reference log, in the short and the long lvsdb format.
# flag_missing_ports writes its port errors there and leaves the circuit status at
# Match, so the status alone would pass a cell whose ports are mislabelled.
LOG_ERROR = re.compile(r"^\s*(?:M\(E\b|message\(error\b)(.*)$", re.MULTILINE)
LOG_TEXT  = re.compile(r"(?:B|description)\('((?:[^'\\]|\\.)*)'\)")


class Fail(Exception):
    pass


# ---- Verdict from the result -------------------------------------------------

# Devices and nets of a circuit pair that did not match, as 'layout/schematic'.
def unmatched(xref, pair):
    import klayout.db as db

    def name(obj):
        return "-" if obj is None else obj.expanded_name()
    out = []
    for kind, items in (("device", xref.each_device_pair(pair)), ("net", xref.each_net_pair(pair))):
        for item in items:
            if item.status() != db.NetlistCrossReference.Match:
                out.append(f"{kind} {name(item.first())}/{name(item.second())} {item.status()}")
    return out


def judge(cell, run_dir, stem):
    import klayout.db as db

    lvsdb = run_dir / f"{stem}.lvsdb"
    log = run_dir / f"{stem}.log"
    if not lvsdb.is_file() or lvsdb.stat().st_size == 0:
        raise Fail(f"no result: {lvsdb} is missing or empty")

    text = lvsdb.read_text(errors="replace")
    if not text.startswith(HEADER):
        raise Fail(f"{lvsdb} is no KLayout LVS database (first line not {HEADER})")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise Fail(f"{lvsdb} does not read: {str(error).splitlines()[0]}")
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not pairs:
        raise Fail("no circuit compared")

    top = None
    for pair in pairs:
        layout, schematic = pair.first(), pair.second()
        if layout is not None and schematic is not None and layout.name == cell \
                and schematic.name.upper() == cell.upper():
            top = pair
    if top is None:
        raise Fail(f"circuit {cell} is not compared with its schematic")

    bad = []
    for pair in pairs:
        if pair.status() != db.NetlistCrossReference.Match:
            name = pair.first().name if pair.first() is not None else pair.second().name
            bad.append(f"{name} {pair.status()}")
            bad += unmatched(xref, pair)[:3]
    if bad:
        raise Fail("mismatch: " + ", ".join(bad))

    for entry in lvs.each_log_entry():
        if entry.severity == db.LogEntryData.Error:
            raise Fail(f"extraction error: {entry.message}")
    errors = LOG_ERROR.findall(text)
    if errors:
        message = LOG_TEXT.search(errors[0])
        first = re.sub(r"\\(.)", r"\1", message.group(1)) if message else errors[0].strip()
        plural = "" if len(errors) == 1 else "s"
        raise Fail(f"{len(errors)} compare error{plural}, first: {first}")

    devices = sum(1 for _ in xref.each_device_pair(top))
    nets = sum(1 for _ in xref.each_net_pair(top))
    if devices == 0:
        raise Fail("no device compared")

    # The kit's own verdict must agree.
    if not log.is_file():
        raise Fail(f"no log: {log} is missing")
    kit_log = log.read_text(errors="replace")
    if FAIL_LINE in kit_log or PASS_LINE not in kit_log:
        raise Fail(f"the kit's log {log} gives no match")

    return f"{devices} devices, {nets} nets matched"


# ---- Kit run -----------------------------------------------------------------

def run(cell, gds, cdl, run_dir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Fail("PDK_ROOT is not set")
    script = Path(pdk_root) / KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"
    for path in (script, gds, cdl):
        if not path.is_file():
            raise Fail(f"no such file: {path}")
    if gds.stem != cell:
        raise Fail(f"layout {gds.name} is not named after {cell}")

    # Results of an earlier run are removed, so the verdict reads this run's only.
    run_dir.mkdir(parents=True, exist_ok=True)
    for pattern in ("*.lvsdb", "*.log", "*.cir", "run_lvs.out"):
        for old in run_dir.glob(pattern):
            old.unlink()

    out = run_dir / "run_lvs.out"
    with open(out, "w") as stream:
        code = subprocess.call(
            [sys.executable, str(script), f"--layout={gds}", f"--netlist={cdl}",
             f"--run_dir={run_dir}", f"--topcell={cell}", "--combine_devices"],
            stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if code != 0:
        raise Fail(f"run_lvs.py exited {code}; output in {out}")
    return judge(cell, run_dir, gds.stem)


# ---- Command line ------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="kitlvs.py")
    steps = parser.add_subparsers(dest="step", required=True)
    do_run = steps.add_parser("run", help="run the kit's LVS, then judge its result")
    do_run.add_argument("cell")
    do_run.add_argument("gds")
    do_run.add_argument("cdl")
    do_run.add_argument("run_dir")
    do_judge = steps.add_parser("judge", help="judge RUN_DIR/CELL.lvsdb and RUN_DIR/CELL.log")
    do_judge.add_argument("cell")
    do_judge.add_argument("run_dir")
    args = parser.parse_args()

    try:
        if args.step == "run":
            text = run(args.cell, Path(args.gds).resolve(), Path(args.cdl).resolve(),
                       Path(args.run_dir).resolve())
        else:
            text = judge(args.cell, Path(args.run_dir), args.cell)
    except Fail as failure:
        print(f"kitlvs {args.cell}: FAIL ({failure})")
        return 1
    except Exception as error:
        print(f"kitlvs {args.cell}: FAIL (crash: {type(error).__name__}: {error})")
        return 1
    print(f"kitlvs {args.cell}: PASS ({text})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
