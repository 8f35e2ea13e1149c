#!/bin/bash
# run.sh NAME [extra bench args]: bench of sz_NAME.yaml into build/cmfb/run_NAME, summary to res_NAME.txt
cd "$(dirname "$0")/../.." || exit 1
n=$1; shift
PYTHONPATH=. .venv/bin/python benches/attempts/bench.py build/cmfb/sz_$n.yaml --probe M12,M13,M14,M15,M16,M17 --run build/cmfb/run_$n "$@" > build/cmfb/res_$n.txt || { echo "FAIL $n"; exit 1; }
