#!/bin/sh
# parameter sets of the logic bench, from the dco bench's signoff tuning tables
# and the detector sweep at tt
#
# usage: sh scripts/logic_cases.sh ?SIGNOFF_RUN? ?DETECTOR_LOG?
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
signoff_run=${1:-build/signoff/bbpll}
detector=${2:-build/sim/bbpd_sweep-tt/run.log}
out=tests/cases/logic
mkdir -p "$out"

for corner in tt ss ff; do
    tuning=$signoff_run/spec/dco/$corner/tuning.txt
    python3 model/bench.py params --corner "$corner" --tuning "$tuning" --detector "$detector" \
        --out "$out/$corner.json" >/dev/null
    python3 - "$out/$corner.json" "$corner" "$tuning" "$detector" "$signoff_run" <<'EOF'
import hashlib
import json
import sys

path, corner, tuning, detector, signoff_run = sys.argv[1:]


def digest(name):
    with open(name, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


with open(f"{signoff_run}/report.json") as handle:
    report = json.load(handle)
params = json.load(open(path))
params["source"] = {
    "tuning": {
        "file": tuning,
        "sha256": digest(tuning),
        "run": f"dco bench (scripts/dco_bench.tcl) at corner {corner} in 'signoff run signoff/bbpll.toml', "
               f"signoff {report.get('version', '?')}, report {signoff_run}/report.json",
    },
    "detector": {
        "file": detector,
        "sha256": digest(detector),
        "run": "detector sweep tb/cells/bbpd_sweep.sp in ngspice at tt",
    },
    "written_by": f"scripts/logic_cases.sh through model/bench.py params --corner {corner}",
}
with open(path, "w") as handle:
    json.dump(params, handle, indent=1)
    handle.write("\n")
EOF
    echo "$out/$corner.json"
done
