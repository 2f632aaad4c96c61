"""Datasheet run"""

import argparse
import json
import shlex
import sys
from pathlib import Path

from lusgen import kit
from lusgen.benches.data import BenchError
from lusgen.datasheet import corners, layout, write_yaml
from lusgen.datasheet.source import extracted_netlist, run_source
from lusgen.datasheet.spec import LIMITS, ROOT, DatasheetError, read_limits, relative
from lusgen.datasheet.summary import read_summary, write_summary

SUMMARY = ROOT / "build" / "datasheet" / "summary.json"
COMPARE = ROOT / "build" / "datasheet" / "compare.json"
DOCUMENT = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "datasheet"
CORNERS = ROOT / "build" / "cace" / "corners"


def step(text):
    print(f"\n== datasheet: {text}", flush=True)


def check_yaml(limits):
    """The YAML as CACE's own reader takes it must be the datasheet that the writer meant."""
    try:
        import yaml
    except ImportError:
        raise DatasheetError("PyYAML is missing, so run this through make datasheet, whose "
                             "environment has it") from None
    loaded = yaml.safe_load(write_yaml.YAML.read_text())
    if loaded != json.loads(json.dumps(write_yaml.datasheet(limits))):
        raise DatasheetError(f"{write_yaml.YAML} does not read back as the datasheet it was written from")


def main(argv=None):
    parser = argparse.ArgumentParser(description="CACE or its stand-in, the comparison with the "
                                                 "sign-off, the plots and doc/datasheet.md")
    parser.add_argument("--jobs", type=int, default=2, help="cores, one ngspice thread each")
    parser.add_argument("--standin", action="store_true", help="run the plain ngspice stand-in, not CACE")
    parser.add_argument("--cace", default="cace", help="the cace command")
    parser.add_argument("--summary", default=str(SUMMARY), help="the run's summary")
    parser.add_argument("--report-only", action="store_true",
                        help="write the plots and the document from the summary and comparison at hand")
    parser.add_argument("--make", help="the make command that ran this, for the document")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = "python -m lusgen.datasheet " + shlex.join(argv if argv is not None else sys.argv[1:])

    try:
        limits = read_limits(LIMITS)

        # check the netlist and the layout's views before the long run
        step("extracted netlist, LEF and GDS")
        extracted = extracted_netlist()
        facts = layout.layout_facts(ports=write_yaml.PINS)
        print(f"datasheet: netlist {relative(extracted)}, {len(facts['pins'])} pins in {facts['lef']}, "
              f"{facts['area']['area']:.1f} um2 in {facts['gds']}", flush=True)
        if not args.report_only:
            source = run_source(extracted, args.make or command)
            if source["changed_files"]:
                print(f"datasheet: the work tree has {source['changed_files']} uncommitted changes",
                      flush=True)

            step("datasheet YAML and templates from the limits")
            for path, text in write_yaml.outputs(limits).items():
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
            check_yaml(limits)
            print(f"datasheet: {write_yaml.YAML} reads back as written", flush=True)

            step("corner files")
            written = corners.write_corners(limits, CORNERS)
            print(f"datasheet: {len(written)} corner files in {CORNERS}", flush=True)

            if args.standin:
                from lusgen.datasheet.standin import run_standin
                step("plain ngspice stand-in")
                summary = run_standin(limits, args.jobs, command, extracted, source)
            else:
                from lusgen.datasheet.cace_run import run_cace
                step("CACE")
                summary = run_cace(limits, args.jobs, extracted, source, args.cace)
            write_summary(args.summary, summary, limits)
            print(f"datasheet: summary in {args.summary}", flush=True)

            from lusgen.datasheet.compare import run_compare
            step("comparison with the sign-off")
            compare = run_compare(limits, summary, facts, extracted)
            COMPARE.write_text(json.dumps(compare, indent=1) + "\n")

        step("plots and document")
        summary = read_summary(args.summary, limits)
        if not COMPARE.is_file():
            raise DatasheetError(f"{COMPARE} is missing, so run make datasheet without --report-only")
        compare = json.loads(COMPARE.read_text())
        from lusgen.datasheet.plots import write_plots
        from lusgen.datasheet.report import PLOTS as PICTURES, layout_rows, write_document
        write_plots(limits, summary, PLOTS)
        picture = layout.draw_layout(layout.GDS, PLOTS / PICTURES["layout"])
        print(f"datasheet: wrote {picture} ({picture.stat().st_size // 1024} kB)", flush=True)
        path = write_document(DOCUMENT, limits, summary, compare, facts)
        print(f"datasheet: wrote {path}", flush=True)
        layout_failed = [entry["row"]["name"] for entry in layout_rows(limits, facts) if not entry["met"]]
    except (DatasheetError, BenchError, kit.KitError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        print("datasheet: FAIL")
        return 1

    # a limit that is not met, or a comparison that disagrees, is written down and fails the target
    failed = [name for name, entry in summary["parameters"].items() if entry["status"] != "Pass"]
    failed += layout_failed
    differ = [row["row"] for row in compare["rows"] if not row["agrees"]]
    for name in failed:
        print(f"datasheet: parameter {name} does not meet its limit")
    for name in differ:
        print(f"datasheet: {name} differs from the sign-off by more than it may")
    print("datasheet: FAIL" if failed or differ else "datasheet: PASS")
    return 1 if failed or differ else 0


if __name__ == "__main__":
    sys.exit(main())
