"""The gate-bias drive's loop gain in the macro, broken at MIF's gate by Tian's probe, as a signoff command bench."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure as m
from .model_bench import command_start, kit_cells, run_ngspice, subckt_names
from .post import awake_apart_from_drive

ROOT = Path(__file__).resolve().parents[1]

# Input couplings: targets in pF built from whole 30 x 30 um MIM units at the corner's MIM, and the
# benches' own 75 units (136 pF at tt, 152 pF at cap high).
COUPLINGS = (("110pf", 110e-12), ("bench", None), ("150pf", 150e-12))
BENCH_UNITS = 75
COVER_PF = 150
STATES = ("closed", "open")
F_START, F_STOP, PER_DECADE = 10e3, 3e9, 20
F_COUPLING = 1e6
START_TEMP = 27

# The drive's loop nets the bench's copy of the bias brings out: the switches' side of OFB, MIF's gate, EDR.
PROBE_PORTS = ("ofb", "ofb_mif", "edr")
TOP_PROBES = ("lpa", "lpb", "edr")

# Loose bounds of the drive-on state: the tail is ten replica fingers, so about 10 x IREF.
TAIL_RATIO = 10
TAIL_TOL = 0.5
SHARE_MIN = 0.3
REGULATION_V = 0.01
TAIL_REPEAT = 0.02


# --- the bench's copy of the bias, split at MIF's gate -----------------------------------------

def logical_lines(text):
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def subckt_span(lines, name):
    """Indices of the .subckt line of name and of its .ends."""
    starts = [k for k, ln in enumerate(lines)
              if len(ln.split()) > 1 and ln.split()[0].lower() == ".subckt" and ln.split()[1].lower() == name]
    if len(starts) != 1:
        raise m.MeasureError(f"the netlist defines {name} {len(starts)} times, not once")
    for k in range(starts[0] + 1, len(lines)):
        words = lines[k].split()
        if words and words[0].lower() == ".ends":
            return starts[0], k
        if words and words[0].lower() == ".subckt":
            break
    raise m.MeasureError(f"{name} has no .ends")


def _size(line, key):
    hit = re.search(rf"(?<![\w'/*]){key}\s*=\s*([-+0-9.eE]+)(?![\w.])", line, re.IGNORECASE)
    return float(hit.group(1)) if hit else None


def pair_device(lines, gate, side):
    """Index of the one input-pair device (nfet_01v8_lvt, W 1000, L 0.2) with this gate and a drain or source on side."""
    found = []
    for k, ln in enumerate(lines):
        words = ln.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        drain, g, source, _, model = (w.lower() for w in words[1:6])
        if (model == "sky130_fd_pr__nfet_01v8_lvt" and g == gate and side in (drain, source)
                and _size(ln, "w") == 1000 and _size(ln, "l") == 0.2):
            found.append(k)
    if len(found) != 1:
        raise m.MeasureError(f"the bias holds {len(found)} pair devices with gate {gate} and {side}, not one")
    return found[0]


def split_bias(text):
    """verda_bias copied as verda_bias_loop, MIF's gate on a net of its own; OFB, MIF's gate and EDR are ports.

    Returns the subcircuit and the instance names of MIF and MIT."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, "verda_bias")
    body = lines[start + 1:end]
    nets = {w.lower() for ln in body if ln[:1].isalpha() for w in ln.split()[1:5]}
    for net in ("ofb", "edr", "opf", "opt"):
        if net not in nets:
            raise m.MeasureError(f"the bias has no net {net}")
    if "ofb_mif" in nets:
        raise m.MeasureError("the bias already has a net ofb_mif")
    mif = pair_device(body, "ofb", "opf")
    mit = pair_device(body, "iref", "opt")
    words = body[mif].split()
    body[mif] = " ".join(words[:2] + ["ofb_mif"] + words[3:])
    head = lines[start].split()
    names = tuple(body[k].split()[0].lower() for k in (mif, mit))
    sub = [" ".join([".subckt", "verda_bias_loop"] + head[2:] + list(PROBE_PORTS))] + body + [".ends verda_bias_loop"]
    return "\n".join(sub) + "\n", names


def _edit_once(lines, match, edit, what):
    hits = [k for k, ln in enumerate(lines) if match(ln.split())]
    if len(hits) != 1:
        raise m.MeasureError(f"{what}: {len(hits)} matching lines, not one")
    lines[hits[0]] = " ".join(edit(lines[hits[0]].split()))


def top_copy():
    """spice/verda.spice as verda_loop, its bias brought out at the probe's nets."""
    lines = logical_lines((ROOT / "spice" / "verda.spice").read_text())
    _edit_once(lines, lambda w: [x.lower() for x in w[:2]] == [".subckt", "verda"],
               lambda w: [".subckt", "verda_loop"] + w[2:] + [p.upper() for p in TOP_PROBES], "the .subckt verda line")
    _edit_once(lines, lambda w: len(w) > 2 and w[0].lower() == "xbias" and w[-1].lower() == "verda_bias",
               lambda w: w[:-1] + [p.upper() for p in TOP_PROBES] + ["verda_bias_loop"], "verda's XBIAS line")
    _edit_once(lines, lambda w: [x.lower() for x in w[:2]] == [".ends", "verda"], lambda w: [".ends", "verda_loop"],
               "verda's .ends line")
    return "\n".join(lines) + "\n"


def dut_copy():
    lines = logical_lines((ROOT / "benches" / "dut_common.spice").read_text())
    _edit_once(lines, lambda w: len(w) > 2 and w[0].lower() == "xdut" and w[-1].lower() == "verda",
               lambda w: w[:-1] + list(TOP_PROBES) + ["verda_loop"], "dut_common's XDUT line")
    return "\n".join(lines) + "\n"


# --- nodesets: awake, the drive held on ----------------------------------------------------------

HIGH, LOW = "{vdd}", "0"

# The latch flipped (KICK not seen since the last PD), so EN stays high and the OTA runs.
DRIVE_ON = {"seen": LOW, "seenb": HIGH, "done": LOW, "win": HIGH, "enb": LOW, "en": HIGH, "edb": LOW,
            "onb": LOW, "on": HIGH, "tgb": LOW, "tgo": HIGH}
SWITCH = {
    "closed": {"eds": HIGH, "swpb": LOW, "swn": HIGH, "swng": HIGH, "swpd": LOW, "swpg": LOW, "swd": HIGH,
               "swpq": LOW, "eeb": LOW, "eer": LOW, "ees": HIGH},
    "open": {"eds": LOW, "swpb": HIGH, "swn": LOW, "swng": LOW, "swpd": HIGH, "swpg": HIGH, "swd": LOW,
             "swpq": HIGH, "eeb": HIGH, "eer": HIGH, "ees": LOW},
}
# The drive's analog nodes and the inner nodes of the gates that change, as the drive held on leaves them
# at tt, those near the supply following it. They cut the first operating point from about 130 iterations
# to about 30.
DRIVE_NODES = {"vd": "0.836", "vdz": "0.836", "onf": "0.834", "opf": "{vdd-0.623}", "opt": "{vdd-0.623}",
               "osf0": "{vdd-0.027}", "osf1": "{vdd-0.029}", "ost0": "{vdd-0.027}", "ost1": "{vdd-0.029}",
               "osf1b": "{vdd-0.029}", "ost1b": "{vdd-0.029}",
               "otail": "0.287", "ots": "0.279", "oxf": "0.430", "oxo": "0.430", "ld_0": "0.532", "le_0": HIGH,
               "le_1": "0.523", "lo_0": HIGH, "lt_0": HIGH, "lw_0": HIGH, "lb_0": HIGH}
# OFB and EDR become the probe's nets.
FREE = {"ofb", "edr"}
# Left out for SWO open: nodes that move with the switch, the output mirrors' switched sources among them.
SWITCH_GATES = {"lo_0", "lt_0", "ost1b", "osf1b"}
BIAS = "xdut.xbias."


def read_nodeset(path):
    entries = []
    for ln in path.read_text().splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if not re.match(r"(\.nodeset|\+)\s", s, re.IGNORECASE):
            raise m.MeasureError(f"{path}: unparsed line {s[:60]}")
        found = re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", s)
        if not found:
            raise m.MeasureError(f"{path}: unparsed line {s[:60]}")
        entries += [(node.lower(), value) for node, value in found]
    if not entries:
        raise m.MeasureError(f"{path} holds no nodeset")
    return entries


def awake_nodeset(state):
    """The small-signal benches' awake nodeset with the latch flipped and SWO in its state."""
    entries = read_nodeset(ROOT / "benches" / "awake_op.spice")
    entries += read_nodeset(ROOT / "build" / "seq" / "seq_awake.spice")
    want = dict(DRIVE_ON, **SWITCH[state], **DRIVE_NODES)
    out, seen = [], set()
    for node, value in entries:
        local = node[len(BIAS):] if node.startswith(BIAS) else None
        if local in FREE:
            continue
        if local in want:
            value = want[local]
            seen.add(local)
        out.append((node, value))
    missing = sorted(set(want) - seen)
    if missing:
        raise m.MeasureError(f"benches/awake_op.spice has no {', '.join(missing)}")
    return out + [("edr", HIGH if state == "open" else LOW), ("lpa", DRIVE_NODES["vd"]), ("lpb", DRIVE_NODES["vd"])]


def solved_nodeset(path, state):
    """Every node of an operating point of SWO closed printed by `print all`, for state.

    For SWO open the switch's logic is set open, and the inner nodes of the bias's devices are left out, since
    some of them (the resistors' on the switch's nets) move with it."""
    entries = []
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise m.MeasureError(f"no operating point {path}: {e}") from e
    for ln in text.splitlines():
        hit = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if not hit:
            continue
        node, value = hit.group(1).lower(), hit.group(2)
        if node.startswith("m.") or "#branch" in node or node.endswith("body"):
            continue
        local = node[len(BIAS):] if node.startswith(BIAS) else None
        if state == "open":
            if local is not None and ("." in local or local in SWITCH_GATES):
                continue
            if local in SWITCH[state]:
                value = SWITCH[state][local]
            if node == "edr":
                value = HIGH
        entries.append((node, value))
    if len(entries) < 100 or not any(n == "lpa" for n, _ in entries):
        raise m.MeasureError(f"{path} holds {len(entries)} nodes, not the macro's operating point")
    return entries


def nodeset_text(entries):
    return ".nodeset " + "\n+ ".join(f"v({n})={v}" for n, v in entries) + "\n"


# --- the decks ----------------------------------------------------------------------------------

def echo(name, expr):
    return f"let {name} = {expr}\necho \"{name} = $&{name}\""


OP_ECHO = {
    "ready": "v(READY)", "kick": "v(xdut.kick)", "kickr": "v(xdut.kickr)", "pd_a": "v(xdut.pda)",
    "vgb": "v(xdut.vgb)", "vcas": "v(xdut.vcas)", "i_iref": "i(VPIREF)",
    "i_cell1": "i(l.xdut.xdl.xl1.l1) - i(l.xdut.xdl.xl3.l1)",
    "i_cell2": "i(l.xdut.xdl.xl3.l1) - i(l.xdut.xdl.xl5.l1)",
    "i_cell3": "i(l.xdut.xdl.xl5.l1) - i(l.xdut.xdl.xl7.l1)",
    "vdd_bench": "v(VBL)", "v_pin": "v(IREF)", "v_ofb": "v(lpa)", "v_vd": "v(xdut.xbias.vd)",
    "v_en": "v(xdut.xbias.en)", "v_on": "v(xdut.xbias.on)", "v_tgo": "v(xdut.xbias.tgo)", "v_edr": "v(edr)",
    "v_eds": "v(xdut.xbias.eds)", "v_swd": "v(xdut.xbias.swd)", "v_swpd": "v(xdut.xbias.swpd)",
    "p_vdd_w": "-i(VBRD)*v(VBRD)",
}
OP_KEYS = list(OP_ECHO) + ["i_mif", "i_mit"]


def pair_current(names):
    return [f"abs(@m.xdut.xbias.{n}.msky130_fd_pr__nfet_01v8_lvt[id])" for n in names]


def deck(state, header, netlist, bias, pair, nodes, couplings=(), dump=None, temp=None):
    """One state's deck: the operating point printed whole into dump, or the loop gain at each coupling.

    temp, if given, replaces the corner's temperature."""
    i_mif, i_mit = pair_current(pair)
    lines = [f"* loop_{state}: the gate-bias drive's loop at MIF's gate, drive held on, SWO {state}",
             f".include {header}", f".include {netlist}", "", bias]
    for part in ("benches/bench_env.spice", "spice/verda_coil.spice", "spice/verda_gate_line.spice",
                 "spice/verda_drain_line.spice", "spice/verda_wires.spice"):
        lines.append(f".include {ROOT / part}")
    lines += [top_copy(), ".param tr_sup=1n", dut_copy(),
              "* awake inputs",
              "VCLK vclk 0 0", "VPD vpd 0 0", "VRST vrst 0 dc {vdd}",
              "* previous stage's 50 ohm behind the coupling, kit MIM of 30 x 30 um units, counted in the control block",
              "RSRC SRC 0 50",
              "XCIN SRC IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1",
              "XCOUT OUT OL bench_cout", "RLOAD OL 0 50",
              "* Tian's probe at MIF's gate: the voltage in series, the current into the switches' side",
              "VLP lpa lpb dc 0 ac 0", "ILP 0 lpa dc 0 ac 0"]
    if state == "open":
        # A kit buffer on the bench's logic supply wins over RDL1's 20 kohm. VGB has no driver in this
        # state (it holds its charge for the 10 ns of the pre-settle), so about 1 Mohm of kit poly keeps
        # it at the pin's value; that is far above VGB's impedance at the loop's frequencies.
        lines += ["XHOLD VBL 0 0 VBL VBL edr sky130_fd_sc_hd__buf_2",
                  "XKEEP xdut.vgb IREF 0 sky130_fd_pr__res_high_po W=0.35 L=1000"]
    lines += [nodeset_text(nodes), ".options itl1=1000"]

    control = ["set num_threads=1"] + ([f"option temp={temp:g}"] if temp is not None else []) + ["op"]
    if dump:
        control.append(f"print all > {dump}")
    control += [echo(k, v) for k, v in OP_ECHO.items()]
    control += [echo("i_mif", i_mif), echo("i_mit", i_mit)]
    if couplings:
        # Vectors belong to the plot they were made in, so the unit counts go to variables before any ac.
        control += ["set wr_singlescale", "set wr_vecnames", echo("cin_unit_pf", "@c.xcin.c1[capacitance] * 1e12")]
        for name, target in couplings:
            units = f"{BENCH_UNITS}" if target is None else f"ceil({target:g} / (cin_unit_pf * 1e-12))"
            control += [echo(f"units_{name}", units), f"set units_{name} = $&units_{name}"]
        for name, _ in couplings:
            control.append(f"alter @c.xcin.c1[m] = $units_{name}")
            for run, (v_ac, i_ac) in (("v", (1, 0)), ("i", (0, 1))):
                control += [f"alter vlp ac = {v_ac}", f"alter ilp ac = {i_ac}",
                            f"ac dec {PER_DECADE} {F_START:g} {F_STOP:g}",
                            f"wrdata {state}_{name}_{run}.txt v(lpa) i(vlp) v(src) v(in)",
                            echo(f"tail_{name}_{run}", f"{i_mif} + {i_mit}")]
    lines += [".control", *control, ".endc", ".end"]

    used = "\n".join(lines) + (ROOT / "benches" / "bench_env.spice").read_text()
    needed = {n.lower() for n in re.findall(r"\bsky130_fd_sc_hd__\w+", used)}
    lines[3] = kit_cells(needed, subckt_names(Path(netlist).read_text()))
    return "\n".join(lines) + "\n"


# --- the operating point ------------------------------------------------------------------------

def awake_why(v):
    """The macro awake apart from the drive, by the small-signal benches' own bounds; the drive is judged by
    drive_on_why."""
    return awake_apart_from_drive(v, v["vdd_bench"])


def drive_on_why(v, state):
    """Reasons the operating point is not the awake macro with the drive on and SWO in state (empty if it is)."""
    vdd = v["vdd_bench"]
    why = awake_why(v)
    high, low = 0.9 * vdd, 0.1 * vdd
    for k in ("v_en", "v_on", "v_tgo"):
        if v[k] < high:
            why.append(f"{k[2:].upper()} is {v[k]:.3f} V, not high: the drive is off")
    tail, want = v["i_mif"] + v["i_mit"], TAIL_RATIO * v["i_iref"]
    if abs(tail - want) > TAIL_TOL * want:
        why.append(f"the OTA's tail carries {tail * 1e6:.1f} uA, not about {want * 1e6:.0f} uA")
    elif min(v["i_mif"], v["i_mit"]) < SHARE_MIN * tail:
        why.append(f"the pair is not balanced ({v['i_mif'] * 1e6:.1f} and {v['i_mit'] * 1e6:.1f} uA)")
    if abs(v["v_ofb"] - v["v_pin"]) > REGULATION_V:
        why.append(f"OFB is {v['v_ofb']:.4f} V against the pin's {v['v_pin']:.4f} V: the loop does not regulate")
    closed = {"v_eds": v["v_eds"] > high, "v_swd": v["v_swd"] > high, "v_swpd": v["v_swpd"] < low}
    opened = {"v_eds": v["v_eds"] < low, "v_swd": v["v_swd"] < low, "v_swpd": v["v_swpd"] > high}
    wanted = closed if state == "closed" else opened
    bad = [k[2:].upper() for k, ok in wanted.items() if not ok]
    if bad:
        why.append(f"SWO is not {state}: {', '.join(bad)} at " + ", ".join(f"{v[k]:.3f}" for k in wanted) + " V")
    return why


# --- loop gain and margins ----------------------------------------------------------------------

def tian(v_v, i_v, v_i, i_i):
    """Loop gain from Tian's two runs at one break.

    The probe is a voltage source from the return side (+) to the amplifier's input and a current source into
    the + side. v_v, i_v: that node's voltage and the voltage source's current (+ to -) with the voltage
    injected; v_i, i_i: the same with the current injected. For a two-port y seen at the break (port 1 the
    + side) this is (y12 + y21) / (y11 + y22), so 1 + t vanishes exactly at the closed loop's poles."""
    x = 2 * (i_v * v_i - v_v * i_i) + v_v + i_i
    return -1 / (1 - 1 / x)


def _crossings(x, y, level):
    """Interpolated x where y crosses level, linear in x between samples."""
    out = []
    for k in range(len(x) - 1):
        a, b = y[k] - level, y[k + 1] - level
        if a == 0:
            out.append((k, x[k]))
        elif a * b < 0:
            out.append((k, x[k] + (x[k + 1] - x[k]) * a / (a - b)))
    return out


def margins(f, t):
    """Phase margin (deg), gain margin (dB) and crossover (Hz) of a loop gain t sampled at rising f.

    The phase is unwrapped from the lowest frequency, where it must lie within 100 degrees of zero (negative
    feedback). The phase margin is the worst over every unity-gain crossing, and that crossing is returned.
    The gain margin is the least over every crossing of -180 degrees. Where the phase never gets there in the
    sweep it is read where the phase comes closest, above the crossover."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or len(f) < 3 or len(t) != len(f) or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise m.MeasureError("the loop gain needs at least three rising frequencies")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise m.MeasureError("the loop gain holds nan, inf or zero")
    lf = np.log10(f)
    mag = m.db(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 100:
        raise m.MeasureError(f"the loop gain's phase is {phase[0]:.1f} deg at {f[0]:.3g} Hz: not negative feedback")
    if mag[0] <= 0:
        raise m.MeasureError(f"the loop gain is {mag[0]:.2f} dB at {f[0]:.3g} Hz: no crossover in the sweep")
    unity = _crossings(lf, mag, 0.0)
    if not unity:
        raise m.MeasureError(f"the loop gain stays above 0 dB up to {f[-1]:.3g} Hz: no crossover in the sweep")
    pms = [(180 + np.interp(x, lf[k:k + 2], phase[k:k + 2]), 10 ** x) for k, x in unity]
    pm, fc = min(pms)
    turns = _crossings(lf, phase, -180.0)
    if turns:
        gm = min(-np.interp(x, lf[k:k + 2], mag[k:k + 2]) for k, x in turns)
    else:
        above = np.flatnonzero(f >= fc)
        gm = float(-mag[above[np.argmin(phase[above])]])
    return float(pm), float(gm), float(fc)


def coupling_pf(f, v_src, v_in):
    """The coupling's capacitance from the current into RSRC's 50 ohm and the voltage across the coupling."""
    k = int(np.argmin(np.abs(np.log(np.asarray(f) / F_COUPLING))))
    if not 0.8 < f[k] / F_COUPLING < 1.25:
        raise m.MeasureError(f"the sweep has no point near {F_COUPLING:g} Hz")
    y = (v_src[k] / 50) / (v_in[k] - v_src[k])
    return float(y.imag / (2 * np.pi * f[k]) * 1e12)


def loop_gain(folder, state, name):
    runs = {}
    for run in ("v", "i"):
        f, cols = m.read_wrdata(Path(folder) / f"{state}_{name}_{run}.txt")
        for need in ("v(lpa)", "i(vlp)", "v(src)", "v(in)"):
            if need not in cols:
                raise m.MeasureError(f"{state}_{name}_{run}.txt has no {need}")
        runs[run] = (f, cols)
    (f, v), (f_i, c) = runs["v"], runs["i"]
    if len(f) != len(f_i) or np.any(np.abs(f / f_i - 1) > 1e-9):
        raise m.MeasureError(f"{state} {name}: the two runs' frequencies differ")
    t = tian(v["v(lpa)"], v["i(vlp)"], c["v(lpa)"], c["i(vlp)"])
    return f, t, coupling_pf(f, v["v(src)"], v["v(in)"])


def worst(cases):
    """The case (state, coupling, figures) of least phase margin, and the least gain margin of all."""
    if not cases:
        raise m.MeasureError("no loop gain measured")
    pick = min(cases, key=lambda c: c[2]["pm_deg"])
    return pick, min(c[2]["gm_db"] for c in cases)


# --- the bench ----------------------------------------------------------------------------------

def couplings_of(state):
    """Behind the open SWO the coupling reaches the loop only through the switch's off capacitance, so
    that state is swept at the two ends of the range alone."""
    return COUPLINGS if state == "closed" else (COUPLINGS[0], COUPLINGS[-1])


def run_state(folder, state, header, netlist, bias, pair, nodes):
    couplings = couplings_of(state)
    log = run_ngspice(folder, f"loop_{state}", deck(state, header, netlist, bias, pair, nodes, couplings))
    keys = OP_KEYS + ["cin_unit_pf"] + [f"units_{n}" for n, _ in couplings]
    keys += [f"tail_{n}_{r}" for n, _ in couplings for r in "vi"]
    v = m.read_log_values(log, keys)
    why = drive_on_why(v, state)
    tail = v["i_mif"] + v["i_mit"]
    for name, _ in couplings:
        for r in "vi":
            if abs(v[f"tail_{name}_{r}"] - tail) > TAIL_REPEAT * tail:
                why.append(f"the {name} run's tail carries {v[f'tail_{name}_{r}'] * 1e6:.1f} uA, not the "
                           f"operating point's {tail * 1e6:.1f} uA")
    if why:
        raise m.MeasureError(f"SWO {state}: not the awake macro with the drive on: " + "; ".join(why))
    cases = []
    for name, _ in couplings:
        f, t, c_pf = loop_gain(folder, state, name)
        units = v[f"units_{name}"]
        if abs(c_pf - units * v["cin_unit_pf"]) > 0.01 * c_pf:
            raise m.MeasureError(f"{state} {name}: the coupling reads {c_pf:.2f} pF, not {units:.0f} units")
        pm, gm, fc = margins(f, t)
        cases.append((state, name, {"pm_deg": pm, "gm_db": gm, "fc_mhz": fc / 1e6, "cin_pf": c_pf,
                                    "dc_db": float(m.db(t[0]))}))
        np.savetxt(Path(folder) / f"loop_gain_{state}_{name}.csv",
                   np.column_stack([f, m.db(t), np.degrees(np.unwrap(np.angle(t)))]),
                   delimiter=",", header="freq_hz,loop_gain_db,phase_deg", comments="", fmt="%.6e")
    return cases, v


def main():
    try:
        env, folder = command_start()
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        bias, pair = split_bias(Path(netlist).read_text())

        # From the latch's nodeset alone the operating point at ss, -40 C falls to gmin stepping, which drops
        # the nodeset, so it is first found at 27 C. Every ac repeats its operating point, so the sweeps
        # start from every node of the corner's own.
        log = run_ngspice(folder, "loop_start", deck("closed", header, netlist, bias, pair, awake_nodeset("closed"),
                                                     dump="start.txt", temp=START_TEMP))
        why = drive_on_why(m.read_log_values(log, OP_KEYS), "closed")
        if why:
            raise m.MeasureError(f"at {START_TEMP} C not the awake macro with the drive on: " + "; ".join(why))
        log = run_ngspice(folder, "loop_op", deck("closed", header, netlist, bias, pair,
                                                  solved_nodeset(folder / "start.txt", "closed"), dump="op_closed.txt"))
        why = drive_on_why(m.read_log_values(log, OP_KEYS), "closed")
        if why:
            raise m.MeasureError("not the awake macro with the drive on: " + "; ".join(why))
        cases, states = [], {}
        for state in STATES:
            found, states[state] = run_state(folder, state, header, netlist, bias, pair,
                                             solved_nodeset(folder / "op_closed.txt", state))
            cases += found
        top = max(c[2]["cin_pf"] for c in cases if c[0] == "closed")
        if top < COVER_PF:
            raise m.MeasureError(f"the largest coupling is {top:.1f} pF, under {COVER_PF} pF")
        (state, name, figs), gm = worst(cases)
    except (m.MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as e:
        print(f"verda.loop_bench: {e}", file=sys.stderr)
        return 1

    out = {"phase_margin_deg": figs["pm_deg"], "gain_margin_db": gm, "crossover_mhz": figs["fc_mhz"],
           "worst_coupling_pf": figs["cin_pf"], "worst_swo_closed": float(state == "closed")}
    for state, name, figs in cases:
        out[f"{state}_{name}_pm_deg"] = figs["pm_deg"]
        out[f"{state}_{name}_gm_db"] = figs["gm_db"]
        out[f"{state}_{name}_fc_mhz"] = figs["fc_mhz"]
        if state == "closed":
            out[f"cin_{name}_pf"] = figs["cin_pf"]
    for state, v in states.items():
        out[f"{state}_dc_gain_db"] = min(c[2]["dc_db"] for c in cases if c[0] == state)
        out[f"{state}_tail_ua"] = (v["i_mif"] + v["i_mit"]) * 1e6
        out[f"{state}_p_vdd_mw"] = v["p_vdd_w"] * 1e3
    return m.print_figures("verda.loop_bench", out)


if __name__ == "__main__":
    sys.exit(main())
