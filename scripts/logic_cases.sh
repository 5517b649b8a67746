#!/bin/sh
# parameter sets of the logic bench, taken from the model bench's run folders
# (tuning table, 4 GHz point, detector sweep and reference-loss detector of each corner)
#
# usage: sh scripts/logic_cases.sh ?MODEL_RUNS? ?RUN?
#   MODEL_RUNS  folder with one run folder a corner (default build/model, from make model);
#               for a CI run, build/signoff/bbpll/spec/model in its checkout
#   RUN         name of the run that wrote them, kept in each set (default: make model)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
runs=${1:-build/model}
run=${2:-make model}
runs=$(cd "$runs" && pwd)
commit=$(git -C "$runs" rev-parse --short HEAD 2>/dev/null || echo unknown)
cd "$root"
out=tests/cases/logic
mkdir -p "$out"

for corner in tt ss ff; do
    python3 - "$runs/$corner/params.json" "$out/$corner.json" "$corner" "$run" "$commit" "$root" <<'PYEOF'
import hashlib
import json
import os
import sys

source, path, corner, run, commit, root = sys.argv[1:]
with open(source, "rb") as handle:
    raw = handle.read()
params = json.loads(raw)
if params.get("corner") != corner:
    sys.exit(f"logic_cases: {source} is of corner {params.get('corner')}, not {corner}")
kept = {key: params[key] for key in ("corner", "tuning", "lock", "detector", "divider", "register", "ring_start_s", "ref_loss")}
kept["source"] = {
    # named from the project's root, or from the run folder outside it, never by this machine's paths
    "file": (os.path.relpath(source, root) if os.path.commonpath([source, root]) == root
             else os.path.join("MODEL_RUNS", corner, "params.json")),
    "sha256": hashlib.sha256(raw).hexdigest(),
    "run": f"{run}{'' if commit == 'unknown' else ', commit ' + commit}: the model bench at {corner} "
           "(tclsh scripts/model_bench.tcl), its tuning table, 4 GHz steps, detector sweep "
           "and reference-loss detector on the schematic",
    "written_by": "scripts/logic_cases.sh, which keeps the keys the logic bench reads",
}
with open(path, "w") as handle:
    json.dump(kept, handle, indent=1)
    handle.write("\n")
print(path)
PYEOF
done
