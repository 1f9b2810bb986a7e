#!/usr/bin/env bash
# ======================================================================
# copy_run.sh  Copies the block cases from a run of make block
# ======================================================================
# Usage: tests/cases/block/copy_run.sh BUILD_BLOCK_FOLDER
# Flow logs are written as _log.txt because git ignores *.log.
set -euo pipefail

source=${1:?usage: copy_run.sh BUILD_BLOCK_FOLDER}
cases=$(dirname "$0")
corners=$(cd "$cases/../../.." && python3 checks/project.py corners)

for block in sub4 kitref mapped; do
    base=ihp-sg13g2/$block/base
    cp "$source/$block/results/$base/6_final.v"   "$cases/${block}_6_final.v"
    cp "$source/$block/logs/$base/6_report.json"  "$cases/${block}_6_report.json"
    cp "$source/$block/logs/$base/6_report.log"   "$cases/${block}_6_report_log.txt"
    cp "$source/$block/logs/$base/1_2_yosys.log"  "$cases/${block}_1_2_yosys_log.txt"
    cp "$source/$block/reports/$base/6_finish.rpt" "$cases/${block}_6_finish.rpt"
    for report in "$source/$block"/sta_*.rpt; do
        cp "$report" "$cases/${block}_$(basename "$report")"
    done
done
