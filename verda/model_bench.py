"""The model against the extracted macro at one corner, as a signoff command bench."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf as rf

from . import measure as m
from . import model
from .post import STATE, check_awake

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_COMPARE = 1e9
GD_BAND = (0.1e9, 3e9)
F_CELL_LOW = 10e6
F_CELL = 1e9
F_DECAP = 100e6
BIAS_TOL = 0.02

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

CELLS = (1, 2, 3)
NODES = (2, 4, 6)


# --- running ngspice --------------------------------------------------------------------------

def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                            timeout=600).returncode
    text = log.read_text(errors="replace")
    if rc != 0:
        raise m.MeasureError(f"ngspice exited with {rc} on {path.name}, see {log}")
    bad = [ln for ln in text.splitlines() if re.match(r"\s*(error|fatal)\b", ln, re.IGNORECASE)]
    if bad:
        raise m.MeasureError(f"{path.name}: {bad[0].strip()}")
    return log


def subckt_names(text):
    return {ln.split()[1].lower() for ln in text.splitlines() if ln.lower().startswith(".subckt")}


def kit_cells(needed, have):
    """Definitions of the kit's standard cells that the bench uses and the netlist does not hold."""
    missing = sorted(n for n in needed if n not in have)
    if not missing:
        return ""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise m.MeasureError(f"no standard-cell netlist {path}: {e}") from e
    out, keep, found = [], False, set()
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            keep = low.split()[1] in missing
            if keep:
                found.add(low.split()[1])
        if keep:
            out.append(ln)
        if low.startswith(".ends"):
            keep = False
    if found != set(missing):
        raise m.MeasureError(f"the kit holds no {', '.join(sorted(set(missing) - found))}")
    return "\n".join(out) + "\n"


# --- the macro: the sp deck's circuit ---------------------------------------------------------

OP_PROBES = "".join(
    f"let gate{k}_v = v(xdut.g{n})\nlet drain{k}_v = v(xdut.d{n})\nlet cas{k}_v = v(xdut.vcas{k})\n"
    f"echo \"gate{k}_v = $&gate{k}_v\"\necho \"drain{k}_v = $&drain{k}_v\"\necho \"cas{k}_v = $&cas{k}_v\"\n"
    for k, n in zip(CELLS, NODES))


def deck_cells(lines, netlist, name):
    """The kit's standard cells that a deck's lines, the files it includes and the netlist use and the netlist
    does not define."""
    used = " ".join(lines)
    for ln in lines:
        inc = re.match(r"\s*\.include\s+(\S+)", ln, re.IGNORECASE)
        if inc:
            try:
                used += Path(inc.group(1)).read_text()
            except OSError as e:
                raise m.MeasureError(f"{name} includes a missing file: {e}") from e
    net = Path(netlist).read_text()
    return kit_cells({n.lower() for n in re.findall(r"\bsky130_fd_sc_hd__\w+", used + net)}, subckt_names(net))


def macro_deck(header, netlist):
    """benches/sp.sp as it stands, with the corner's header and netlist, and the cells' bias printed."""
    text = (ROOT / "benches" / "sp.sp").read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    try:
        start = next(k for k, ln in enumerate(lines) if ln.strip().lower() == ".control")
        op = next(k for k in range(start, len(lines)) if lines[k].strip().lower() == "op")
    except StopIteration:
        raise m.MeasureError("benches/sp.sp has no control block with an op") from None
    std = deck_cells(lines, netlist, "benches/sp.sp")
    body = lines[1:op + 1] + OP_PROBES.splitlines() + lines[op + 1:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", std] + body) + "\n"


# --- the blocks at the macro's operating point ------------------------------------------------

def echo(name, expr):
    return f"let {name} = {expr}\necho \"{name} = $&{name}\""


def wire_ports():
    """Port names of verda_wires, in order."""
    path = ROOT / "spice" / "verda_wires.spice"
    lines = path.read_text().splitlines()
    for k, ln in enumerate(lines):
        words = ln.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "verda_wires":
            ports = words[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise m.MeasureError(f"{path} defines no verda_wires")


WIRE_NODES = ["G2", "G4", "G6", "D2", "D4", "D6", "VGB"]
ROUTES = ["G2", "G4", "G6", "D2", "D4", "D6"]


def blocks_deck(header, netlist, bias, vdd):
    w = f"(2 * pi * {F_CELL:g})"
    wd = f"(2 * pi * {F_DECAP:g})"
    net, control = [], ["op"]

    # gain cells, each at its own bias in the macro
    for k in CELLS:
        net += [f"VG{k} g{k} 0 dc {bias[f'gate{k}_v']:.9g} ac 0",
                f"VD{k} d{k} 0 dc {bias[f'drain{k}_v']:.9g} ac 0",
                f"VC{k} c{k} 0 dc {bias[f'cas{k}_v']:.9g}",
                f"XC{k} g{k} d{k} c{k} 0 verda_gc"]
        control.append(echo(f"cell{k}_id", f"-i(vd{k})"))
    for band, freq in (("low", F_CELL_LOW), ("high", F_CELL)):
        for driven, rows in (("vg", ("y11", "y21")), ("vd", ("y12", "y22"))):
            for k in CELLS:
                control += [f"alter vg{k} ac = {int(driven == 'vg')}", f"alter vd{k} ac = {int(driven == 'vd')}"]
            control.append(f"ac lin 1 {freq:g} {freq:g}")
            for k in CELLS:
                for y, src in zip(rows, (f"vg{k}", f"vd{k}")):
                    control += [echo(f"cell{k}_{y}_{band}_re", f"real(-i({src}))"),
                                echo(f"cell{k}_{y}_{band}_im", f"imag(-i({src}))")]

    # trims, each node driven with the other two at AC ground
    control.append(f"ac lin 1 {F_CELL:g} {F_CELL:g}")
    for line in ("g", "d"):
        for n in NODES:
            for j in NODES:
                net.append(f"VT{line}{n}_{j} t{line}{n}_{j} 0 dc 0 ac {int(j == n)}")
            net.append(f"XT{line}{n} " + " ".join(f"t{line}{n}_{j}" for j in NODES) + f" 0 verda_trim_{line}")
            control.append(echo(f"trim_{line}{n}_c", f"imag(-i(vt{line}{n}_{n})) / {w}"))

    # route estimates
    ports = wire_ports()
    if "VSS" not in ports:
        raise m.MeasureError("verda_wires has no port VSS")
    # Both ends of a shunt-node route are driven for its C; its pad end sits 0.1 V up for its R.
    driven = WIRE_NODES + [p + "C" for p in ROUTES]
    for p in driven:
        if p not in ports:
            raise m.MeasureError(f"verda_wires has no port {p}")
    for p in ports:
        if p != "VSS":
            net.append(f"VW{p} w{p} 0 dc {0.1 if p in ROUTES else 0} ac {int(p in driven)}")
    net.append("XW " + " ".join("0" if p == "VSS" else f"w{p}" for p in ports) + " verda_wires")
    for p in WIRE_NODES:
        both = f"-i(vw{p}) - i(vw{p}c)" if p in ROUTES else f"-i(vw{p})"
        control.append(echo(f"wire_{p.lower()}_c", f"imag({both}) / {w}"))

    # terminations: 0.1 V across at DC, each end driven at 1 GHz with the other at ground
    # verda_term_d's tap T is tied to A for R_TD alone, and to B for its shelf alone.
    for t, ports in (("g", "{a} {b}"), ("d", "{a} {b} {a}")):
        net += [f"VR{t}a r{t}a 0 dc 0.1 ac 1", f"VR{t}b r{t}b 0 dc 0",
                f"XR{t} " + ports.format(a=f"r{t}a", b=f"r{t}b") + f" verda_term_{t}",
                f"VS{t}a s{t}a 0 dc 0", f"VS{t}b s{t}b 0 dc 0 ac 1",
                f"XS{t} " + ports.format(a=f"s{t}a", b=f"s{t}b") + f" verda_term_{t}"]
        control += [echo(f"term_{t}_ca", f"imag(-i(vr{t}a)) / {w}"), echo(f"term_{t}_cb", f"imag(-i(vs{t}b)) / {w}")]
    net += ["VHa ha 0 dc 0.1 ac 1", "VHt ht 0 dc 0", "XH ha ht ht verda_term_d"]
    control.append(echo("shelf_c", f"imag(-i(vha)) / {w}"))
    control.append("op")
    control += [echo(f"term_{t}_r", f"0.1 / (-i(vr{t}a))") for t in ("g", "d")]
    control.append(echo("shelf_r", "0.1 / (-i(vha))"))
    control += [echo(f"wire_{p.lower()}_r", f"0.1 / (-i(vw{p}))") for p in ROUTES]

    # decoupling at the macro's VGB, VCAS and VDD
    net += [f"VXG xg 0 dc {bias['vgb']:.9g} ac 0", f"VXC xc 0 dc {bias['vcas']:.9g}",
            f"VXD xd 0 dc {vdd:.9g} ac 0", "XDEC xg xc xd 0 verda_decap"]
    control += ["alter vxg ac = 1", f"ac lin 1 {F_DECAP:g} {F_DECAP:g}",
                echo("decap_gb_c", f"imag(-i(vxg)) / {wd}"),
                "alter vxg ac = 0", "alter vxd ac = 1", f"ac lin 1 {F_DECAP:g} {F_DECAP:g}",
                "let zdd = 1 / (-i(vxd))", echo("decap_dd_r", "real(zdd)"),
                echo("decap_dd_c", f"-1 / ({wd} * imag(zdd))")]

    return "\n".join(["* model_blocks: the macro's blocks at its awake operating point",
                      f".include {header}", f".include {netlist}",
                      f".include {ROOT / 'spice' / 'verda_wires.spice'}", "", *net, "",
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


CELL_KEYS = [f"cell{k}_{y}_{band}_{part}" for k in CELLS for y in ("y11", "y12", "y21", "y22")
             for band in ("low", "high") for part in ("re", "im")] + [f"cell{k}_id" for k in CELLS]
PASSIVE_KEYS = ([f"trim_{line}{n}_c" for line in "gd" for n in NODES]
                + [f"wire_{p.lower()}_c" for p in WIRE_NODES]
                + [f"wire_{p.lower()}_r" for p in ROUTES]
                + [f"term_{t}_{p}" for t in "gd" for p in ("r", "ca", "cb")] + ["shelf_r", "shelf_c"]
                + ["decap_gb_c", "decap_dd_r", "decap_dd_c"])


def gain_cell(v, k):
    """Element values of cell k from its Y parameters at a low frequency and at 1 GHz."""
    y = lambda name, band: complex(v[f"cell{k}_{name}_{band}_re"], v[f"cell{k}_{name}_{band}_im"])
    w = 2 * np.pi * F_CELL
    c_gd = -y("y12", "high").imag / w
    gm = abs(y("y21", "low"))
    # gm0 / (gm(w)) = 1 + j w tau, with the feedback through c_gd taken out
    tau = (gm / (y("y21", "high") + 1j * w * c_gd)).imag / w
    cell = model.GainCell(gm=gm, tau=tau, gds=y("y22", "low").real, c_gate=y("y11", "high").imag / w,
                          c_drain=y("y22", "high").imag / w, c_gd=c_gd)
    if not (cell.gm > 0 and cell.c_gate > 0 and cell.c_drain > 0 and cell.gds > 0 and cell.tau >= 0):
        raise m.MeasureError(f"cell {k} has unphysical small-signal values: {cell}")
    return cell


def blocks_from(v):
    positive = [k for k in PASSIVE_KEYS if not v[k] > 0]
    if positive:
        raise m.MeasureError(f"not positive: {', '.join(positive)}")
    return model.Blocks(
        cells=tuple(gain_cell(v, k) for k in CELLS),
        gate_trims=tuple(v[f"trim_g{n}_c"] for n in NODES),
        drain_trims=tuple(v[f"trim_d{n}_c"] for n in NODES),
        gate_wires=tuple(v[f"wire_g{n}_c"] for n in NODES),
        drain_wires=tuple(v[f"wire_d{n}_c"] for n in NODES),
        gate_wire_r=tuple(v[f"wire_g{n}_r"] for n in NODES),
        drain_wire_r=tuple(v[f"wire_d{n}_r"] for n in NODES),
        vgb_wire=v["wire_vgb_c"],
        term_gate=model.Termination(v["term_g_r"], v["term_g_ca"], v["term_g_cb"]),
        term_drain=model.Termination(v["term_d_r"], v["term_d_ca"], v["term_d_cb"]),
        drain_shelf=model.Shelf(v["shelf_r"], v["shelf_c"]),
        c_gb=v["decap_gb_c"], c_dd=v["decap_dd_c"], r_dd=v["decap_dd_r"])


# --- figures ----------------------------------------------------------------------------------

def figures(f_macro, s21_macro, blocks):
    f = model.model_frequencies()
    s = model.s_parameters(f, blocks)
    s21 = s[:, 1, 0]
    model_1g = m.s21_db_at(f, s21, F_COMPARE)
    macro_1g = m.s21_db_at(f_macro, s21_macro, F_COMPARE)
    gd = m.group_delay(f, s21)
    sel = (f >= GD_BAND[0]) & (f <= GD_BAND[1])
    band = (f_macro >= GD_BAND[0] * (1 - 1e-9)) & (f_macro <= GD_BAND[1] * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise m.MeasureError("the macro's sweep does not cover 0.1 to 3 GHz")
    on_macro = model.s_parameters(f_macro[band], blocks)[:, 1, 0]
    return f, s, gd, {
        "s21_err_db": abs(model_1g - macro_1g),
        "s21_err_band_db": float(np.max(np.abs(m.db(on_macro) - m.db(np.asarray(s21_macro)[band])))),
        "gd_spread_ps": m.spread(f, gd, *GD_BAND) * 1e12,
        "s21_1g_model_db": model_1g,
        "s21_1g_macro_db": macro_1g,
        "gd_1g_ps": m.value_at(f, gd, F_COMPARE) * 1e12,
        "gd_max_ps": float(np.max(gd[sel])) * 1e12,
        "s21_spread_db": m.spread(f, m.db(s21), *GD_BAND),
        "rl_min_db": m.return_loss_min(f, s[:, 0, 0], 0.1e9, 2.5e9)[0],
    }


def write_records(folder, corner, f, s, gd):
    model.write_touchstone(folder / "verda_model.s2p", f, s,
                           comment=f"Verda small-signal model at {corner}, written by verda.model_bench")
    with open(folder / "verda_model_gd.csv", "w") as out:
        out.write("freq_hz,s21_db,group_delay_ps\n")
        for fk, sk, gk in zip(f, m.db(s[:, 1, 0]), gd):
            out.write(f"{fk:.6e},{sk:.6f},{gk * 1e12:.4f}\n")


def environment():
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise m.MeasureError(f"not set: {', '.join(missing)}")
    return {k: os.environ[k] for k in need}


def command_start():
    """A command bench's environment and run folder, with the project's ngspice settings in it."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    return env, folder


# --- records: every corner's model, after `signoff sim ... model` has run it -----------------

RECORD_BANDS = {"s21_spread_db": (0.1e9, 3e9), "s21_spread_lf_db": (10e6, 3e9)}


def record_figures(net):
    f, s21 = net.f, net.s[:, 1, 0]
    gd = m.group_delay(f, s21)
    figs = {"s21_1g_db": m.s21_db_at(f, s21, F_COMPARE)}
    for name, band in RECORD_BANDS.items():
        figs[name] = m.spread(f, m.db(s21), *band)
    figs["rej_8g_db"] = m.rejection_db(f, s21, 1e9, 8e9)
    figs["rl_min_db"] = m.return_loss_min(f, net.s[:, 0, 0], 0.1e9, 2.5e9)[0]
    figs["gd_1g_ps"] = m.value_at(f, gd, F_COMPARE) * 1e12
    figs["gd_spread_ps"] = m.spread(f, gd, *GD_BAND) * 1e12
    return figs


def records(out, corners):
    """Copy each corner's Touchstone and group delay to out/, and tabulate the model's figures there."""
    out = Path(out)
    rows = []
    for c in corners:
        run = out / f"run_{c}" / "spec" / "model" / c
        s2p, gd = run / "verda_model.s2p", run / "verda_model_gd.csv"
        for p in (s2p, gd):
            if not p.is_file():
                raise m.MeasureError(f"no {p}: the model bench did not run at {c}")
        shutil.copyfile(s2p, out / f"verda_model_{c}.s2p")
        shutil.copyfile(gd, out / f"verda_model_gd_{c}.csv")
        rows.append((c, record_figures(rf.Network(str(s2p)))))
    names = list(rows[0][1])
    with open(out / "model_records.csv", "w") as csv:
        csv.write("corner," + ",".join(names) + "\n")
        for c, figs in rows:
            csv.write(c + "," + ",".join(f"{figs[n]:.4f}" for n in names) + "\n")
    heads = {"s21_1g_db": "S21 at 1 GHz (dB)", "s21_spread_db": "S21 spread 0.1 to 3 GHz (dB)",
             "s21_spread_lf_db": "S21 spread 10 MHz to 3 GHz (dB)", "rej_8g_db": "rejection at 8 GHz (dB)",
             "rl_min_db": "return loss 0.1 to 2.5 GHz (dB)", "gd_1g_ps": "group delay at 1 GHz (ps)",
             "gd_spread_ps": "group-delay spread 0.1 to 3 GHz (ps)"}
    with open(out / "model_records.md", "w") as md:
        md.write("Figures of the Verda model at each corner, from `make model-records`. The model takes its "
                 "block values from simulations of the cells at that corner. The test set's bias tees sit at both ports.\n\n")
        md.write("| corner | " + " | ".join(heads[n] for n in names) + " |\n")
        md.write("|---|" + "---|" * len(names) + "\n")
        for c, figs in rows:
            md.write(f"| {c} | " + " | ".join(f"{figs[n]:.2f}" for n in names) + " |\n")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        if argv[0] != "records" or len(argv) < 3:
            print("usage: python3 -m verda.model_bench [records DIR CORNER...]", file=sys.stderr)
            return 2
        try:
            for c, figs in records(argv[1], argv[2:]):
                print(c + ": " + ", ".join(f"{k} = {v:.4g}" for k, v in figs.items()))
        except (m.MeasureError, OSError, ValueError) as e:
            print(f"verda.model_bench records: {e}", file=sys.stderr)
            return 1
        return 0

    try:
        env, folder = command_start()
        vdd = float(env["SIGNOFF_VDD"])

        log = run_ngspice(folder, "macro", macro_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
        bias_keys = [f"{p}{k}_v" for k in CELLS for p in ("gate", "drain", "cas")]
        state = m.read_log_values(log, STATE + bias_keys)
        why = check_awake(state, state["vdd_bench"])
        if why:
            raise m.MeasureError("the macro is not awake at its operating point: " + "; ".join(why))
        f_macro, sp = m.read_wrdata(folder / "sp.txt")
        if "S_2_1" not in sp:
            raise m.MeasureError("sp.txt has no S_2_1")

        log = run_ngspice(folder, "blocks", blocks_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                                        state, vdd))
        v = m.read_log_values(log, CELL_KEYS + PASSIVE_KEYS)
        for k in CELLS:
            macro_id, block_id = state[f"i_cell{k}"], v[f"cell{k}_id"]
            if abs(block_id - macro_id) > BIAS_TOL * abs(macro_id):
                raise m.MeasureError(f"cell {k} draws {block_id * 1e3:.4f} mA alone against "
                                     f"{macro_id * 1e3:.4f} mA in the macro: not the macro's bias")
        blocks = blocks_from(v)
        f, s, gd, figs = figures(f_macro, sp["S_2_1"], blocks)
        write_records(folder, env["SIGNOFF_CORNER"], f, s, gd)
    except (m.MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as e:
        print(f"verda.model_bench: {e}", file=sys.stderr)
        return 1

    for k, cell in enumerate(blocks.cells, 1):
        figs[f"cell{k}_gm_ms"] = cell.gm * 1e3
        figs[f"cell{k}_cg_pf"] = cell.c_gate * 1e12
        figs[f"cell{k}_cd_pf"] = cell.c_drain * 1e12
    return m.print_figures("verda.model_bench", figs)


if __name__ == "__main__":
    sys.exit(main())
