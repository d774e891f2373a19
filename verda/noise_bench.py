"""Noise figure at 1 GHz of the macro at one corner, as a signoff command bench."""
import re
import subprocess
import sys
from pathlib import Path

from . import measure as m
from .model_bench import command_start, deck_cells, run_ngspice
from .nodeset import awake_nodeset
from .post import STATE, check_awake, post_noise

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "noise.sp"
TYPICAL_NODESET = "benches/awake_op.spice"
OP_DUMP = "op.txt"


def deck(header, netlist, nodeset=None):
    """benches/noise.sp with the corner's header and netlist.

    Without nodeset: the deck up to its op's printout, with every node printed to OP_DUMP. With nodeset
    (.nodeset lines): the whole deck, with those lines in place of the typical awake nodeset."""
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    try:
        start = next(k for k, ln in enumerate(lines) if ln.strip().lower() == ".control")
        op = next(k for k in range(start, len(lines)) if lines[k].strip().lower() == "op")
        first = next(k for k in range(op, len(lines)) if lines[k].strip().lower().startswith("noise "))
        end = next(k for k in range(first, len(lines)) if lines[k].strip().lower() == ".endc")
    except StopIteration:
        raise m.MeasureError(f"{DECK.name} has no control block with an op, then a noise run") from None
    typical = [k for k, ln in enumerate(lines) if re.match(r"\s*\.include\s+\S*" + re.escape(TYPICAL_NODESET) + r"\s*$",
                                                          ln, re.IGNORECASE)]
    if len(typical) != 1:
        raise m.MeasureError(f"{DECK.name} includes {TYPICAL_NODESET} {len(typical)} times, not once")
    std = deck_cells(lines, netlist, DECK.name)
    if nodeset is None:
        body = lines[1:op + 1] + [f"print all > {OP_DUMP}"] + lines[op + 1:first] + lines[end:]
    else:
        body = lines[1:typical[0]] + list(nodeset) + lines[typical[0] + 1:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", std] + body) + "\n"


def main():
    try:
        env, folder = command_start()
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        # .noise solves its own operating point, and from the typical nodeset it falls to gmin stepping at the
        # slow corners and finds PDA high. So we find the op at the corner first and start the noise run there.
        log = run_ngspice(folder, "noise_op", deck(header, netlist))
        vals = m.read_log_values(log, STATE)
        why = check_awake(vals, vals["vdd_bench"])
        if why:
            raise m.MeasureError("not awake at the operating point: " + "; ".join(why))
        nodes = awake_nodeset(folder / OP_DUMP, float(env["SIGNOFF_VDD"]))
        run_ngspice(folder, "run", deck(header, netlist, nodes))
        figs = post_noise(str(folder))
    except (m.MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as e:
        print(f"verda.noise_bench: {e}", file=sys.stderr)
        return 1
    return m.print_figures("verda.noise_bench", figs)


if __name__ == "__main__":
    sys.exit(main())
