"""The awake .nodeset of verda_bias and verda_seq, from an ngspice `print all` of an awake operating point."""
import re

from . import measure as m

# The drive's latch must start in its awake state, KICK seen and the drive off.
LATCH = {"seen": 1, "seenb": 0}
INNER = ("#body", "#dbody", "#sbody", "#branch")


def awake_nodeset(path, vdd):
    """The .nodeset lines of every node of verda_bias and verda_seq in the operating point printed to path.

    Bias nodes near the supply follow it and the rest keep their value; sequencer nodes are a share of the
    supply (a latch nodeset on four nodes alone let mismatch samples settle in reset)."""
    try:
        text = open(path).read()
    except OSError as e:
        raise m.MeasureError(f"no operating point {path}: {e}") from e
    vals, logic = {}, {}
    for line in text.splitlines():
        hit = re.match(r"xdut\.xbias\.([a-z0-9_]+) = (\S+)$", line.strip())
        if hit:
            vals[hit.group(1)] = float(hit.group(2))
        hit = re.match(r"xdut\.xseq\.([a-z0-9_.#]+) = (\S+)$", line.strip())
        if hit and not hit.group(1).endswith(INNER):
            logic[hit.group(1)] = float(hit.group(2))
    if len(logic) < 100 or "ready_q" not in logic or logic["ready_q"] < 0.9 * vdd:
        raise m.MeasureError(f"the sequencer is not awake in {path}")
    for node, level in LATCH.items():
        if node not in vals or abs(vals[node] - level * vdd) > 0.1 * vdd:
            raise m.MeasureError(f"{node} is not at its awake level in {path}")
    if len(vals) < 20:
        raise m.MeasureError(f"only {len(vals)} bias nodes in {path}")
    out = [f"v(xdut.xbias.{node})={{vdd-{vdd - v:.4g}}}" if v > vdd / 2 else f"v(xdut.xbias.{node})={v:.4g}"
           for node, v in sorted(vals.items())]
    out += [f"v(xdut.xseq.{node})={{vdd*{v / vdd:.3g}}}" for node, v in sorted(logic.items())]
    return [".nodeset " + out[0]] + ["+ " + o for o in out[1:]]
