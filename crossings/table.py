# Crossing runs table
#
# Generates the run table of doc/crossings.rst from the logs of `make crossings` in build/crossings.

import re
import sys
from pathlib import Path

BENCHES = ["conformance", "testbus", "vtoi_ac", "loop_ac", "ebgen_start", "ebgen_ac", "outbuf_ac", "powerup", "vref_sag"]
CROSSINGS = ["slow_cold@3.6", "fast_hot@3.0", "mos_ss_res_bcs_cold", "mos_ss_res_bcs_hot", "mos_ff_res_wcs_cold",
             "mos_ff_res_wcs_hot", "slow_cold_cm_1v0", "slow_cold_cm_2v0", "fast_hot_cm_1v0", "fast_hot_cm_2v0"]
NAMES = {"slow_cold@3.6": "slow_cold at 3.6 V", "fast_hot@3.0": "fast_hot at 3.0 V"}
ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$", re.M)


def entry(log):
    bench, crossing = log.stem.split("+", 1)
    text = log.read_text()
    figures, misses = [], []
    for name, verdict, rest in ROW.findall(text):
        # Leave out the stretch row stated at tt alone
        if name == "law_conformance_typical":
            continue
        figures.append(f"{name} {rest.split(' (')[0]}" if verdict != "not measured" else f"{name} not measured")
        if verdict != "met":
            misses.append(name)
    if "FAILED" in text and not misses:
        misses.append("the run")
    status = "met" if figures and not misses else "missed: " + ", ".join(misses or ["no row printed"])
    return (BENCHES.index(bench), CROSSINGS.index(crossing)), bench, NAMES.get(crossing, crossing), figures, status


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    logs = sorted(folder.glob("*+*.log"))
    if not logs:
        sys.exit(f"table: no crossing logs in {folder}")
    print(f"table: reading {len(logs)} logs in {folder}", file=sys.stderr)
    rows = sorted(entry(log) for log in logs)
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Bench\n     - Crossing\n     - Figures\n     - Rows")
    for _, bench, crossing, figures, status in rows:
        print(f"   * - {bench}\n     - {crossing}\n     - {'; '.join(figures) or 'none'}\n     - {status}")
    missed = sum(1 for row in rows if row[4] != "met")
    print(f"table: {len(rows)} runs, {missed} with a row missed or not measured", file=sys.stderr)


if __name__ == "__main__":
    main()
