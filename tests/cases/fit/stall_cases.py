#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stall_cases.py    Writes the solver's stall cases from a watch run
# ----------------------------------------------------------------------
# Usage: stall_cases.py BUILD OUT, with BUILD the watch folder of make
# watch-reference (build/watch). Copies the tt training points and the tt
# model of each state-edge below into OUT.
import json
import sys

EDGES = [("fa_1", "A-COUT-B=0,CIN=1", "fall"), ("buf_8", "A-X", "rise")]

build, out = sys.argv[1], sys.argv[2]
cases = []
for cell, arc, edge in EDGES:
    points = json.load(open(f"{build}/points/tt/{cell}.json"))["points"]
    params = json.load(open(f"{build}/params/tt/{cell}.json"))["edges"]
    rows = [row for row in points
            if row["kind"] == "training" and row["arc"]["id"] == arc and row["output_edge"] == edge]
    models = [row["model"] for row in params if row["arc"]["id"] == arc and row["output_edge"] == edge]
    if len(rows) != 30 or len(models) != 1:
        sys.exit(f"{cell} {arc} {edge}: {len(rows)} training points and {len(models)} models, not 30 and 1")
    cases.append({"cell": cell, "arc": arc, "edge": edge, "points": rows, "model": models[0]})

with open(out, "w") as file:
    json.dump({"generated": "by tests/cases/fit/stall_cases.py from make watch-reference; edit the generator",
               "cases": cases}, file, indent=1)
    file.write("\n")
