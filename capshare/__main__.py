"""python -m capshare STEP [args]: one entry point, one module per step.

Each step's module has `cli(argv) -> int`; a non-zero return fails the Makefile target.
"""
import importlib
import sys

STEPS = {
    "sweep": "capshare.sweep",          # gm/ID sweeps of nfet_01v8 and pfet_01v8
    "size": "capshare.size",            # design/choices.yaml + tables -> design/sizing.yaml
    "schematic": "capshare.schematic",  # xschem schematic, symbol and netlists
    "bench": "capshare.bench",          # ngspice benches over a condition set
    "judge": "capshare.judge",          # figures against the specification table -> reports
    "layout": "capshare.layout",        # Magic layout generator -> GDS
    "signoff": "capshare.signoff",      # DRC (Magic, KLayout), LVS (netgen), extraction
    "faults": "capshare.faults",        # planted faults on copies of the project
    "unmet": "capshare.unmet",          # the list of unmet figures
}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in STEPS:
        print("usage: python -m capshare {" + ",".join(STEPS) + "} [args]", file=sys.stderr)
        return 2
    mod = importlib.import_module(STEPS[argv[0]])
    return int(mod.cli(argv[1:]) or 0)


if __name__ == "__main__":
    sys.exit(main())
