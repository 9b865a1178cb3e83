# ==============================================================================
#  jitter.py            .noise of the sources around the loop and their jitter
# ==============================================================================
import os
import re
import sys
from typing import NamedTuple

import numpy as np

from . import common, lanes, loop
from .common import MeasureError

sys.path.insert(0, str(common.ROOT / "model"))
import jitter_budget as budget  # noqa: E402

PUMP_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_nor2_2"]
EDGE_CELLS = ["sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_dfrbp_1"]
CHAIN_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2"]
MMD_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_8", "sg13g2_nand2_1", "sg13g2_nor2_1",
             "sg13g2_or2_1"]
CHAIN_FILES = ["circuits/cml_div2.sp", "circuits/out_gate.sp", "circuits/c2c.sp",
               "circuits/drv.sp"]
MMD_FILES = ["circuits/tspc_dff.sp", "circuits/tspc_div23.sp", "circuits/mmd.sp"]
NOISE_SWEEP = "dec 10 1k 100g"

# A held node reaches its source through HOLD_ON, a free one through HOLD_OFF, so
# that one circuit serves every row of a block and only the resistors are altered.
# Both are noiseless, and 10 mOhm moves a held node by under 10 uV.
HOLD_ON = 1e-2
HOLD_OFF = 1e15

# Lock point and PFD overlap of the hand run, by corner of the same process. The
# model bench passes its own. vtune: tt between the fit's 0.706 V and the whole
# deck's 0.685 V, slow the loop bench's earlier lock point, fast the charge
# deck's. Overlap, pump currents and VCO gain: datasheet, corner table.
LOCK_VTUNE = {"tt": 0.70, "slow": 0.535, "fast": 0.60}
OVERLAP = {"tt": 339e-12, "slow": 472e-12, "fast": 254e-12}
HAND_PUMP = {"tt": (164.5e-6, 163.5e-6), "slow": (163.1e-6, 161.4e-6),
             "fast": (167.0e-6, 166.1e-6)}
HAND_KVCO = {"tt": 242e6, "slow": 236e6, "fast": 252e6}

# DTC codes whose edge noise is averaged. The code sweeps in fractional mode, but
# each code costs about 25 s of CPU, so the bench runs mid code unless asked
# (JITTER_DTC_CODES=0,64,127 for a hand run).
DTC_CODES = (64,)
DTC_PERIOD = 8e-9
DTC_HIGH = 1.0e-9
# The first rising input edge, one period in, gave every node the same delay,
# slope and driver level as the second to 4 digits at code 64 (tt), so the run
# stops 4 ns after it.
DTC_STOP = DTC_PERIOD + 4e-9

# Divider, feedback and lane chain: 200 steps an output cycle
CHAIN_STEP = 2.5e-12
CHAIN_STOP = 12.5e-9
CHAIN_SETTLE = 10e-9
SWING_WINDOW = 2e-9
# A node crosses within STEP_DELAY_LIMIT of the one before it. C2C's ap follows
# its input through the bypass and can cross a little before the pair does.
STEP_DELAY_LIMIT = 300e-12
STEP_EARLY = 30e-12

# Nodes of each rising output edge, each with the node that drives it
REF_RX_PATH = [("y", "in"), ("out", "y")]
DTC_PATH = [("stretch1", "in"), ("stretch2", "stretch1"), ("stretch3", "stretch2"),
            ("stretch4", "stretch3"), ("inb", "stretch4"), ("edge1", "inb")]
for stage in range(1, 6):
    DTC_PATH += [(f"load{stage}", f"edge{stage}"), (f"sense{stage}", f"load{stage}")]
    if stage < 5:
        DTC_PATH += [(f"sharp{stage}", f"sense{stage}"), (f"edge{stage + 1}", f"sharp{stage}")]
DTC_PATH += [("outb", "sense5"), ("out", "outb")]


# Steps of the chain, in the outer names of the chain deck: the wave that
# crosses, the nodes sensed (two for a differential pair), the nodes held where
# they stand, and whether the node's noise current or its noise voltage is read.
# C2C's ap is driven through its 120 fF bypass, which carries no DC current, so
# its noise is read as a voltage over the slope.
class Step(NamedTuple):
    label: str
    wave: str
    sense: tuple
    holds: tuple
    mode: str = "current"


def c2c_steps(prefix, inputs, out):
    return [Step("ap", f"{prefix}_ap", (f"{prefix}_ap",), inputs, "voltage"),
            Step("xp", f"{prefix}_xp", (f"{prefix}_xp",), (f"{prefix}_ap",) + inputs),
            Step("mp", f"{prefix}_mp", (f"{prefix}_mp",), (f"{prefix}_xp",) + inputs),
            Step("yp", f"{prefix}_yp", (f"{prefix}_yp",), (f"{prefix}_mp",) + inputs),
            Step("out", out, (out,), (f"{prefix}_yp",) + inputs)]


DIVIDER_STEPS = [Step("ip-in", "div", ("dip", "din"), ("div_ckp", "div_ckn", "dqp", "dqn"))]
FEEDBACK_STEPS = c2c_steps("fb", ("dip", "din"), "fb")
MMD_STEPS = [Step("outn", "outn", ("outn",), ("clk", "m2", "rt_y")),
             Step("out", "out", ("out",), ("outn", "m2", "rt_y"))]
LANE_STEPS = ([Step("outp-outn", "gate", ("gip", "gin"), ("dip", "din", "gate_ens", "gate_ensb"))]
              + c2c_steps("lane", ("gip", "gin"), "ci")
              + [Step("mid", "drv_mid", ("drv_mid",), ("ci",)),
                 Step("out", "pi", ("pi",), ("drv_mid",))])

# MMD: the mmd bench's drive and load, divide by 16. Its TSPC nodes give the
# operating point no solution, so the run starts from zero as the mmd bench's
# does. The first output edges after the start are irregular, and the edge
# after MMD_SETTLE matched the one a full output cycle later to 5 digits at tt.
MMD_STOP = 10e-9
MMD_SETTLE = 3e-9
MMD_EDGE = 25e-12
# Held clk and m2 cut every other part of the MMD off outn and out, so the
# noise deck carries the retiming flop and the output stage alone. The flop's
# precharged node y has no DC path while clk is high, so it is held where the
# transient left it, else the operating point lets it sag and starves outn.
MMD_TIMED = ("xrt", "xmpo", "xmno", "cw_outn")


class Measurement(NamedTuple):
    sources: list
    lines: list
    filter: dict


# ------------------------------------------------------------------------------
#  Deck pieces
# ------------------------------------------------------------------------------
def probe_subcircuit(text, name, nodes):
    """Copy of subcircuit NAME from TEXT, renamed NAME_probe, with NODES added as ports."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends.*?$", text,
                      re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"subcircuit {name} not found")
    words = match.group(1).split()
    ports = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    extra = [node for node in nodes if node not in ports]
    return (f".subckt {name}_probe {' '.join(ports + extra + parameters)}{match.group(2)}"
            f".ends {name}_probe\n"), extra


def sense_lines(node, level):
    """Hold NODE at LEVEL through a 0 V source whose current is read as v(sense)."""
    return "\n".join([
        f"vsense {node} hold 0",
        f"vhold hold 0 dc {level:.6g} ac 1",
        "hsense sense 0 vsense 1",
    ])


def deck(title, netlist, body, control):
    return "\n".join([title, common.header_text(), netlist, body,
                      ".options method=trap", ".control", control, ".endc", ".end", ""])


def read_spectrum(workdir, data):
    freqs, (density,) = common.read_wrdata(workdir / data, 1)
    return freqs, density ** 2


def hold_lines(nodes):
    """A switched hold and a current sense on each of NODES, all open, and the
    noise input that every analysis names."""
    lines = ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0"]
    for k, node in enumerate(nodes):
        lines += [f"rh{k} {node} h{k} {HOLD_OFF:g} noisy=0",
                  f"vh{k} h{k} 0 dc 0",
                  f"hs{k} s{k} 0 vh{k} 1"]
    return "\n".join(lines)


def held_noise(workdir, name, title, netlist, body, rows):
    """One deck for every row of a block. Each row gives its sensed nodes with their
    levels (sense), the nodes held beside them (holds, node to level), any control
    lines that set it up (setup) and its mode. Adds to each row its noise
    frequencies and one-sided density (current, A2/Hz, or voltage, V2/Hz) and,
    for a current row, the DC current into the sensed node or pair."""
    nodes = sorted({node for row in rows for node in [*row["sense"], *row["holds"]]})
    index = {node: k for k, node in enumerate(nodes)}
    control = []
    state = {}
    for number, row in enumerate(rows):
        control += row.get("setup", [])
        wanted = dict(row["holds"])
        if row["mode"] == "current":
            wanted.update(row["sense"])
        for node in nodes:
            level = wanted.get(node)
            if state.get(node) == level:
                continue
            k = index[node]
            if level is None:
                control.append(f"alter rh{k} = {HOLD_OFF:g}")
            else:
                if state.get(node) is None:
                    control.append(f"alter rh{k} = {HOLD_ON:g}")
                control.append(f"alter vh{k} dc = {level:.6g}")
            state[node] = level
        sensed = list(row["sense"])
        if row["mode"] == "current":
            terms = [f"s{index[node]}" for node in sensed]
            control += ["op", f"let row{number} = " + " - ".join(f"v({t})" for t in terms),
                        f"print row{number}"]
            output = f"v({','.join(terms)})"
        else:
            output = f"v({','.join(sensed)})"
        # noise leaves its integrated plot current, and the plots' numbers shift
        # with the op runs between them, so the density is taken one plot back
        control += [f"noise {output} vnin {NOISE_SWEEP}", "setplot previous",
                    f"wrdata {name}_{number}.txt onoise_spectrum"]
    for number in range(len(rows)):
        (workdir / f"{name}_{number}.txt").unlink(missing_ok=True)
    log = common.run_ngspice(deck(title, netlist, body + "\n" + hold_lines(nodes),
                                  "\n".join(control)), workdir, name)
    for number, row in enumerate(rows):
        row["freqs"], row["psd"] = read_spectrum(workdir, f"{name}_{number}.txt")
        if row["mode"] == "current":
            row["current"] = common.read_measures(log, [f"row{number}"])[f"row{number}"]
    return rows


def edge_waves(workdir, name, title, netlist, body, vectors, stop, step, variants=(("", []),)):
    """One transient a variant (suffix and setup lines), all in one deck."""
    control = []
    for suffix, setup in variants:
        (workdir / f"{name}_wave{suffix}.txt").unlink(missing_ok=True)
        control += setup + [f"tran 1p {stop:.4e} 0 {step:g}",
                            f"wrdata {name}_wave{suffix}.txt {' '.join(vectors)}"]
    common.run_ngspice(deck(title, netlist, body, "\n".join(control)), workdir, f"{name}_wave")
    result = {}
    for suffix, _ in variants:
        result[suffix] = common.read_wrdata(workdir / f"{name}_wave{suffix}.txt", len(vectors))
    return result


# ------------------------------------------------------------------------------
#  Pump
# ------------------------------------------------------------------------------
PUMP_STATES = {"up": (1, 0), "on": (1, 1), "off": (0, 0)}


def pump_noise(workdir, title, vtune):
    """UP alone for its current, then UP and DN both on and both off for their
    output noise, in one deck."""
    _, vdd, _ = common.corner()
    netlist = common.netlist_text(["circuits/cp.sp", "circuits/bias.sp"], kit_cells=PUMP_CELLS)
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "xbias vdd ib_cp ib_2 ib_3 ib_4 ib_5 ib_6 ib_7 ib_8 vdd 0 bias",
        *[f"xib{k} ib_{k} ib_{k} 0 0 sg13_lv_nmos w=2u l=1u" for k in range(2, 9)],
        "vup up 0 0", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 0",
        "vfreeze freeze 0 0",
        "vpreset preset 0 0",
        "xcp up upb dn dnb out freeze preset ib_cp vdd 0 cp",
        sense_lines("out", vtune),
    ])
    control = []
    for state, (up, dn) in PUMP_STATES.items():
        control += [f"alter vup dc = {vdd * up:g}", f"alter vupb dc = {vdd * (1 - up):g}",
                    f"alter vdn dc = {vdd * dn:g}", f"alter vdnb dc = {vdd * (1 - dn):g}",
                    "op", f"let pump_{state} = v(sense)", f"print pump_{state}"]
        if state != "up":
            control += [f"noise v(sense) vhold {NOISE_SWEEP}", "setplot previous",
                        f"wrdata pump_{state}_noise.txt onoise_spectrum"]
    for state in ("on", "off"):
        (workdir / f"pump_{state}_noise.txt").unlink(missing_ok=True)
    log = common.run_ngspice(deck(f"* {title}: pump noise", netlist, body, "\n".join(control)),
                             workdir, "pump_noise")
    currents = common.read_measures(log, [f"pump_{state}" for state in PUMP_STATES])
    freqs, on = read_spectrum(workdir, "pump_on_noise.txt")
    _, off = read_spectrum(workdir, "pump_off_noise.txt")
    return dict(freqs=freqs, on=on, off=off, up=abs(currents["pump_up"]),
                net=currents["pump_on"], leak=currents["pump_off"])


# ------------------------------------------------------------------------------
#  Filter
# ------------------------------------------------------------------------------
def filter_noise(workdir, title):
    """Impedance and output noise of LF alone, and the noise over Nyquist's 4kT Re(Z)."""
    netlist = common.netlist_text(["circuits/lf.sp"])
    body = "xlf vtune 0 lf\niac 0 vtune dc 0 ac 1"
    control = "\n".join([
        "op",
        f"ac {NOISE_SWEEP}",
        "let zr = real(v(vtune))",
        "let zi = imag(v(vtune))",
        "wrdata lf_z.txt zr zi",
        f"noise v(vtune) iac {NOISE_SWEEP}",
        "setplot previous",
        "wrdata lf_noise.txt onoise_spectrum",
    ])
    for data in ("lf_z.txt", "lf_noise.txt"):
        (workdir / data).unlink(missing_ok=True)
    common.run_ngspice(deck(f"* {title}: loop filter noise", netlist, body, control), workdir,
                       "lf_noise")
    freqs, (real, imag) = common.read_wrdata(workdir / "lf_z.txt", 2)
    noise_freqs, density = read_spectrum(workdir, "lf_noise.txt")
    if not np.allclose(freqs, noise_freqs, rtol=1e-6):
        raise MeasureError("filter impedance and noise sweeps differ")
    impedance = real + 1j * imag
    low = int(np.argmin(np.abs(freqs - 1e4)))
    high = int(np.argmin(np.abs(freqs - 1e9)))
    r, c1, c2 = loop.filter_from_impedance(impedance[low], freqs[low],
                                           impedance[high], freqs[high])
    _, _, temp = common.corner()
    nyquist = 4 * budget.BOLTZMANN * (temp + 273.15) * impedance.real
    return dict(freqs=freqs, ratio=density / nyquist, r=r, c1=c1, c2=c2)


# ------------------------------------------------------------------------------
#  Edge paths
# ------------------------------------------------------------------------------
def path_crossings(t, waves, path, start, level, early=5e-12):
    """Crossing time, slope and driving node's level of every node of PATH, in order,
    the first after START; a node must cross no more than EARLY before the node that
    drives it. LEVEL is one level for every node or a dict of them."""
    rows = []
    previous = start
    for node, driver in path:
        v = waves[node]
        at = level[node] if isinstance(level, dict) else level
        times = common.crossings(t, v, at, "both")
        later = times[times > previous - early]
        if later.size == 0:
            raise MeasureError(f"node {node} does not cross after {previous * 1e9:.3f} ns")
        moment = float(later[0])
        slope = float(np.interp(moment, t, np.gradient(v, t)))
        rows.append(dict(node=node, driver=driver, time=moment, slope=slope,
                         delay=moment - previous, level=at,
                         driver_level=float(np.interp(moment, t, waves[driver]))))
        previous = moment
    return rows


def fixed_rows(rows, outer, rest, vdd):
    """Sense and holds of the REF_RX and DTC rows: the node at its level, its driver
    where it stood, the REST of the inputs at vdd; the window from vdd/2."""
    for row in rows:
        holds = {outer[node]: vdd for node in rest}
        holds[outer[row["driver"]]] = row["driver_level"]
        row.update(mode="current", sense={outer[row["node"]]: row["level"]}, holds=holds,
                   span=vdd / 2)
    return rows


def ref_rx_body(instance):
    """Pad and loads as the loop deck and the gate bench give REF_RX."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "rsrc src pad 50",
        "cpad pad 0 1p",
        instance,
        "xpfd q1 qn1 clk 0 vdd vdd 0 sg13g2_dfrbp_1",
        "xdly dl clk vdd 0 sg13g2_inv_1",
        "xroot rt clk vdd 0 sg13g2_buf_4",
    ])


def ref_rx_rows(workdir, title):
    _, vdd, _ = common.corner()
    level = vdd / 2
    netlist = common.netlist_text(["circuits/ref_rx.sp"], kit_cells=EDGE_CELLS)
    source = f"vsrc src 0 pulse(0 {vdd:g} 2n 200p 200p 3.8n 8n)"
    t, (pad, y, out) = edge_waves(workdir, "ref_rx", f"* {title}: ref_rx edge", netlist,
                                  ref_rx_body("xrx pad clk vdd 0 ref_rx") + "\n" + source,
                                  ["v(pad)", "v(xrx.y)", "v(clk)"], 12e-9, 2e-12)[""]
    waves = {"in": pad, "y": y, "out": out}
    start = float(common.crossings(t, pad, level, "rise")[-1])
    rows = path_crossings(t, waves, REF_RX_PATH, start, level)

    # input and output take the pad's and the loads' names in the probe instance
    probe, extra = probe_subcircuit(netlist, "ref_rx", ["y"])
    outer = {"in": "pad", "out": "clk", "src": "src", **{node: f"p_{node}" for node in extra}}
    instance = f"xrx pad clk vdd 0 {' '.join('p_' + n for n in extra)} ref_rx_probe"
    fixed_rows(rows, outer, ["src"], vdd)
    return held_noise(workdir, "ref_rx_noise", f"* {title}: ref_rx noise", netlist + "\n" + probe,
                      ref_rx_body(instance), rows)


def dtc_codes(code, vdd):
    return [f"alter vd{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(7)]


def dtc_body(instance):
    """Codes, and the loads of the dtc bench: BB_TRIM, the BB flop clock and wire."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        *[f"vd{bit} d{bit} 0 0" for bit in range(7)],
        instance,
        "xtrim out trim_out vss vss vss vss vss vss vss vdd vss bb_trim",
        "cw_trim_out trim_out 0 5f",
        "cw_out out 0 10f",
        "xflop flop_q flop_qn out vss vdd vdd vss sg13g2_dfrbp_1",
    ])


def dtc_rows(workdir, title, codes=DTC_CODES):
    """Rows of every code, in code order, each with its code."""
    _, vdd, _ = common.corner()
    level = vdd / 2
    netlist = common.netlist_text(["circuits/dtc.sp", "circuits/bb_trim.sp"],
                                  kit_cells=EDGE_CELLS)
    source = "\n".join([
        f"vclk clk_src 0 pulse(0 {vdd:g} {DTC_HIGH:g} 40p 40p "
        f"{DTC_PERIOD - DTC_HIGH - 40e-12:g} {DTC_PERIOD:g})",
        "xclkinv in clk_src vdd vss sg13g2_inv_1",
    ])
    nodes = [node for node, _ in DTC_PATH]
    vectors = ["v(in)"] + [f"v({n})" if n == "out" else f"v(xdut.{n})" for n in nodes]
    instance_plain = "xdut in out d0 d1 d2 d3 d4 d5 d6 vdd vss dtc"
    variants = [(f"_{code}", dtc_codes(code, vdd)) for code in codes]
    runs = edge_waves(workdir, "dtc", f"* {title}: dtc edges", netlist,
                      dtc_body(instance_plain) + "\n" + source, vectors, DTC_STOP, 2e-12,
                      variants)

    # the held input replaces the clock inverter's drive
    probe, extra = probe_subcircuit(netlist, "dtc", nodes)
    outer = {"in": "in", "out": "out", **{node: f"p_{node}" for node in extra}}
    instance = (f"xdut in out d0 d1 d2 d3 d4 d5 d6 vdd vss "
                f"{' '.join('p_' + n for n in extra)} dtc_probe")
    rows = []
    for code, (suffix, setup) in zip(codes, variants):
        t, columns = runs[suffix]
        waves = dict(zip(["in"] + nodes, columns))
        rises = common.crossings(t, waves["in"], level, "rise")
        start = float(rises[rises > DTC_PERIOD * 0.5][0])
        code_rows = fixed_rows(path_crossings(t, waves, DTC_PATH, start, level), outer, ["in"],
                               vdd)
        for row in code_rows:
            row["code"] = code
        code_rows[0]["setup"] = setup
        rows += code_rows
    return held_noise(workdir, "dtc_noise", f"* {title}: dtc noise", netlist + "\n" + probe,
                      dtc_body(instance), rows)


# ------------------------------------------------------------------------------
#  Divider, feedback and lane chain
# ------------------------------------------------------------------------------
def chain_netlist():
    """Cell netlists and the probe copies that bring the chain's inner nodes out."""
    netlist = common.netlist_text(CHAIN_FILES, kit_cells=CHAIN_CELLS)
    probes = [probe_subcircuit(netlist, "cml_div2", ["ckp", "ckn"])[0],
              probe_subcircuit(netlist, "c2c", ["ap", "xp", "mp", "yp"])[0],
              probe_subcircuit(netlist, "out_gate", ["ens", "ensb"])[0],
              probe_subcircuit(netlist, "drv", ["mid"])[0]]
    return netlist + "\n" + "\n".join(probes)


def chain_sections(tank_frequency):
    """Parts of the chain deck: CML_DIV2 from the tank, its pin routes, the gates,
    C2C_FB and its dummy, and the I lane's C2C pair and driver to its pin load,
    as the gate bench has them."""
    return {
        "divider": f"""* VCO tank through its own impedance
vtp tp 0 sin({lanes.TANK_CM} {lanes.TANK_SWING / 2} {tank_frequency:g})
vtn tn 0 sin({lanes.TANK_CM} {-lanes.TANK_SWING / 2} {tank_frequency:g})
rtp tp tkp {lanes.TANK_OHMS}
rtn tn tkn {lanes.TANK_OHMS}

* divider, its bias and its pin routes
ibdiv vdd ibd {lanes.BIAS:g}
xdiv tkp tkn dip din dqp dqn ibd vdd 0 div_ckp div_ckn cml_div2_probe
cr1 dip 0 {lanes.ROUTE:g}
cr2 din 0 {lanes.ROUTE:g}
cr3 dqp 0 {lanes.ROUTE:g}
cr4 dqn 0 {lanes.ROUTE:g}
""",
        "feedback": f"""* feedback buffer into a small inverter
xc2cf dip din fb vdd 0 fb_ap fb_xp fb_mp fb_yp c2c_probe
cfb fb 0 {lanes.FB_ROUTE:g}
xfbl fbl fb vdd 0 sg13g2_inv_2
""",
        "dummy": f"""* dummy buffer into a small inverter
xc2cd dqp dqn dm vdd 0 c2c
cdm dm 0 {lanes.FB_ROUTE:g}
xdml dml dm vdd 0 sg13g2_inv_2
""",
        "gate_i": f"""* I gate, its bias and the enable from a logic inverter pair
ven ensrc 0 {{vdd}}
xeni1 enm ensrc vdd 0 sg13g2_inv_1
xeni2 en enm vdd 0 sg13g2_inv_1
ibgi vdd ibi {lanes.BIAS:g}
xgi dip din gip gin en ibi vdd 0 gate_ens gate_ensb out_gate_probe
""",
        "gate_q": f"""* Q gate on the same enable
ibgq vdd ibq {lanes.BIAS:g}
xgq dqp dqn gqp gqn en ibq vdd 0 out_gate
""",
        "lane_c2c": """* I and Ib lane buffers
xci gip gin ci vdd 0 lane_ap lane_xp lane_mp lane_yp c2c_probe
xcb gin gip cb vdd 0 c2c
""",
        "lane_drv": f"""* I lane driver into its pin load
xdi ci pi vdd 0 drv_mid drv_probe
cpi pi 0 {lanes.DRV_LOAD:g}
""",
    }


def chain_body(tank_frequency, parts):
    sections = chain_sections(tank_frequency)
    return "\n".join(["vdd vdd 0 {vdd}", *(sections[part] for part in parts)])


# The transient leaves out what lies beyond the loads of the nodes it times: the Q
# lanes after the Q gate and the Ib lane's driver. Each noise deck carries one
# group's block and the loads on the nodes it senses, with its inputs held.
CHAIN_WAVE_PARTS = ("divider", "feedback", "dummy", "gate_i", "gate_q", "lane_c2c", "lane_drv")
NOISE_PARTS = {
    "divider":  ("divider", "feedback", "gate_i"),
    "feedback": ("feedback",),
    "gate":     ("gate_i", "lane_c2c"),
    "lane":     ("lane_c2c", "lane_drv"),
}


CHAIN_NODES = ["dip", "din", "dqp", "dqn", "div_ckp", "div_ckn", "fb_ap", "fb_xp", "fb_mp",
               "fb_yp", "fb", "gip", "gin", "gate_ens", "gate_ensb", "lane_ap", "lane_xp",
               "lane_mp", "lane_yp", "ci", "drv_mid", "pi"]


def chain_levels(t, waves, start):
    """Crossing level and half swing of every wave over the window before START."""
    inside = (t >= start - SWING_WINDOW) & (t <= start)
    levels, spans = {}, {}
    for name, v in waves.items():
        high, low = float(np.max(v[inside])), float(np.min(v[inside]))
        levels[name] = 0.0 if name in ("div", "gate") else 0.5 * (high + low)
        spans[name] = 0.5 * (high - low)
    return levels, spans


def step_rows(t, waves, steps, start, levels, spans):
    """Rows of STEPS from the crossing at START; each step crosses within
    STEP_DELAY_LIMIT of the one before."""
    path = [(step.wave, steps[k - 1].wave if k else "start") for k, step in enumerate(steps)]
    waves = dict(waves, start=np.zeros_like(t))
    rows = path_crossings(t, waves, path, start, levels, STEP_EARLY)
    for step, row in zip(steps, rows):
        if not -STEP_EARLY < row["delay"] < STEP_DELAY_LIMIT:
            raise MeasureError(f"{step.label} crosses {row['delay'] * 1e12:.0f} ps after "
                               "the step before it")
        moment = row["time"]
        common_level = float(np.mean([np.interp(moment, t, waves[n]) for n in step.sense]))
        row.update(label=step.label, mode=step.mode, span=spans[step.wave],
                   sense={node: common_level for node in step.sense},
                   holds={node: float(np.interp(moment, t, waves[node])) for node in step.holds})
    return rows


def first_fit(t, waves, steps, candidates, levels, spans, last=None):
    """Rows from the latest divider crossing in CANDIDATES whose path completes,
    ending at LAST where given."""
    for start in candidates[::-1]:
        try:
            rows = step_rows(t, waves, steps, start, levels, spans)
        except MeasureError:
            continue
        if last is None or abs(rows[-1]["time"] - last) < 1e-12:
            return rows
    raise MeasureError(f"no divider edge completes the path to {steps[-1].wave}")


def chain_rows(workdir, title, f_out):
    """Rows of the divider, C2C_FB and the I lane (OUT_GATE, C2C and DRV), each from
    the rising edge of ip - in."""
    netlist = chain_netlist()
    start_kick = ".ic v(dip)=1.0 v(din)=0.8"
    t, columns = edge_waves(workdir, "chain", f"* {title}: divider, C2C_FB and lane edges",
                            netlist, chain_body(2 * f_out, CHAIN_WAVE_PARTS) + "\n" + start_kick,
                            [f"v({node})" for node in CHAIN_NODES], CHAIN_STOP, CHAIN_STEP)[""]
    waves = dict(zip(CHAIN_NODES, columns))
    waves["div"] = waves["dip"] - waves["din"]
    waves["gate"] = waves["gip"] - waves["gin"]
    rises = common.crossings(t, waves["div"], 0.0, "rise")
    rises = rises[rises > CHAIN_SETTLE]
    if rises.size < 3:
        raise MeasureError("chain run holds too few settled divider edges")

    levels, spans = chain_levels(t, waves, float(rises[-1]) - 1e-9)
    lane = first_fit(t, waves, LANE_STEPS, rises, levels, spans)
    groups = dict(divider=step_rows(t, waves, DIVIDER_STEPS, float(rises[-3]) - 10e-12, levels,
                                    spans),
                  feedback=first_fit(t, waves, FEEDBACK_STEPS, rises, levels, spans),
                  gate=lane[:1], lane=lane[1:])
    for group, rows in groups.items():
        held_noise(workdir, f"chain_{group}_noise", f"* {title}: {group} noise", netlist,
                   chain_body(2 * f_out, NOISE_PARTS[group]), rows)
    view = "schematic" if common.circuit_text(CHAIN_FILES[0]) in netlist else "extracted layout"
    return dict(divider=groups["divider"], feedback=groups["feedback"], lane=lane, view=view)


def mmd_body(f_out, instance):
    """The mmd bench's C2C_FB replica on the clock, its register replica on the
    modulus inputs (both low, divide by 16) and its DTC input load."""
    period = 1 / f_out
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"vclk clk_src 0 pulse(0 {{vdd}} 0 {MMD_EDGE:g} {MMD_EDGE:g} "
        f"{period / 2 - MMD_EDGE:.6e} {period:.6e})",
        "rclk clk_src clk_s 50",
        "xck1 clk_b clk_s vdd 0 sg13g2_inv_2",
        "xck2 clk clk_b vdd 0 sg13g2_inv_8",
        "cw_clk_b clk_b 0 2f",
        "vm15 m15_s 0 {vdd}",
        "vm17 m17_s 0 {vdd}",
        "xdm15 mod15 m15_s vdd 0 sg13g2_inv_1",
        "xdm17 mod17 m17_s vdd 0 sg13g2_inv_1",
        instance,
        "xload dtc_in out vdd 0 sg13g2_inv_2",
        "cw_out out 0 5f",
    ])


def mmd_timed_subcircuit(text):
    """The lines MMD_TIMED of subcircuit mmd in TEXT, as subcircuit mmd_timed, with the
    retiming flop's y brought out as rt_y."""
    match = re.search(r"^\.subckt\s+mmd\s+.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError("subcircuit mmd not found")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].lower() not in MMD_TIMED:
            continue
        if words[0].lower() == "xrt":
            nodes = [word for word in words if "=" not in word]
            parameters = [word for word in words if "=" in word]
            if nodes[-1].lower() != "tspc_dff":
                raise MeasureError(f"xrt is a {nodes[-1]}, not a tspc_dff")
            words = nodes[:-1] + ["rt_y", "tspc_dff_probe"] + parameters
        lines.append(" ".join(words))
    if len(lines) != len(MMD_TIMED):
        raise MeasureError(f"mmd holds {len(lines)} of the lines {', '.join(MMD_TIMED)}")
    flop, _ = probe_subcircuit(text, "tspc_dff", ["y"])
    return "\n".join([flop, ".subckt mmd_timed clk m2 outn out rt_y vdd vss", *lines,
                      ".ends mmd_timed", ""])


def mmd_rows(workdir, title, f_out):
    """Rows of the MMD's retimed output edge, from the rising clock edge that sets it."""
    _, vdd, _ = common.corner()
    netlist = common.netlist_text(MMD_FILES, kit_cells=MMD_CELLS)
    probe, _ = probe_subcircuit(netlist, "mmd", ["outn", "m2"])
    names = ["clk", "outn", "m2", "out", "rt_y"]
    vectors = ["v(clk)", "v(outn)", "v(m2)", "v(out)", "v(xdut.xrt.y)"]
    control = [f"tran 1p {MMD_STOP:.4e} 0 {CHAIN_STEP:g} uic",
               f"wrdata mmd_wave.txt {' '.join(vectors)}"]
    (workdir / "mmd_wave.txt").unlink(missing_ok=True)
    instance = "xdut clk mod15 mod17 out vdd 0 outn m2 mmd_probe"
    common.run_ngspice(deck(f"* {title}: mmd edge", netlist + "\n" + probe,
                            mmd_body(f_out, instance), "\n".join(control)), workdir, "mmd_wave")
    t, columns = common.read_wrdata(workdir / "mmd_wave.txt", len(names))
    waves = dict(zip(names, columns))
    rises = common.crossings(t, waves["out"], vdd / 2, "rise")
    rises = rises[rises > MMD_SETTLE]
    if rises.size == 0:
        raise MeasureError(f"MMD gave no output edge from {MMD_SETTLE * 1e9:g} to "
                           f"{MMD_STOP * 1e9:g} ns")
    levels = {name: vdd / 2 for name in names}
    clocks = common.crossings(t, waves["clk"], vdd / 2, "rise")
    rows = first_fit(t, waves, MMD_STEPS, clocks[clocks < rises[-1]], levels, dict(levels),
                     rises[-1])
    return held_noise(workdir, "mmd_noise", f"* {title}: mmd noise",
                      netlist + "\n" + mmd_timed_subcircuit(netlist),
                      mmd_body(f_out, "xdut clk m2 outn out rt_y vdd 0 mmd_timed"), rows)


# ------------------------------------------------------------------------------
#  Edge densities
# ------------------------------------------------------------------------------
def edge_source(name, kind, rows, vdd):
    """Source of the summed edge time densities of one path's nodes, taken as
    independent, and each row's single-edge sigma."""
    f = budget.edge_grid()
    density = np.zeros_like(f)
    for row in rows:
        if row["mode"] == "voltage":
            voltage = budget.resample(f, row["freqs"], row["psd"])
            density += voltage / row["slope"] ** 2
            variance = budget.TRAPEZOID(row["psd"], row["freqs"])
            row.update(window=float("nan"), sigma=np.sqrt(variance) / abs(row["slope"]))
            continue
        row["window"] = row.get("span", vdd / 2) / abs(row["slope"])
        if not abs(row["current"]) > 0:
            raise MeasureError(f"node {row['node']}: no current at the crossing")
        white = float(budget.resample(1e9, row["freqs"], row["psd"]))
        row["sigma"] = np.sqrt(budget.edge_variance(white, abs(row["current"]), row["window"]))
        density += budget.edge_density(f, row["freqs"], row["psd"], abs(row["current"]),
                                       row["window"])
    return budget.Source(name, kind, f, density)


def edge_lines(label, rows):
    lines = [f"# {label}: node  driver  delay ps  slope V/ns  driver V  current uA  "
             "noise at 1 MHz / 1 GHz pA/rtHz  window ps  sigma fs"]
    for row in rows:
        at = np.sqrt(budget.resample(np.array([1e6, 1e9]), row["freqs"], row["psd"]))
        name = row.get("label", row["node"])
        if row["mode"] == "voltage":
            lines.append(f"# {label}: {name:<9s} {'':<8s} {row['delay'] * 1e12:7.1f}  "
                         f"{row['slope'] * 1e-9:8.2f}  {'':7s}  {'voltage':>8s}  "
                         f"{at[0] * 1e9:8.3f} / {at[1] * 1e9:6.3f} nV/rtHz  {'':7s}  "
                         f"{row['sigma'] * 1e15:7.2f}")
            continue
        lines.append(f"# {label}: {name:<9s} {row['driver']:<8s} "
                     f"{row['delay'] * 1e12:7.1f}  {row['slope'] * 1e-9:8.2f}  "
                     f"{row['driver_level']:7.3f}  {abs(row['current']) * 1e6:8.2f}  "
                     f"{at[0] * 1e12:8.3f} / {at[1] * 1e12:6.3f}  "
                     f"{row['window'] * 1e12:7.1f}  {row['sigma'] * 1e15:7.2f}")
    total = np.sqrt(sum(row["sigma"] ** 2 for row in rows))
    lines.append(f"# {label}: single-edge sigma of the path {total * 1e15:.1f} fs")
    return lines


# ------------------------------------------------------------------------------
#  Sources at one corner
# ------------------------------------------------------------------------------
def measure_sources(title, workdir, vtune, overlap, codes=DTC_CODES, timer=None):
    """Noise of every source around the loop at this corner's models, vdd and
    temperature, with the pump at VTUNE and on for OVERLAP each reference period.
    Returns the sources (budget.Source), comment lines and the filter's R, C1 and
    C2 from its own impedance."""
    timer = timer or common.Timer()
    _, vdd, temp = common.corner()
    f_ref = budget.LOOP_TT["f_ref"]
    f_out = budget.output_frequency(budget.LOOP_TT)

    pump = timer.run("pump", pump_noise, workdir, title, vtune)
    lf = timer.run("filter", filter_noise, workdir, title)
    rx = timer.run("ref_rx", ref_rx_rows, workdir, title)
    dtc = timer.run("dtc", dtc_rows, workdir, title, codes)
    chain = timer.run("chain", chain_rows, workdir, title, f_out)
    mmd = timer.run("mmd", mmd_rows, workdir, title, f_out)

    # pump: on for the PFD overlap of each reference period
    duty = overlap * f_ref
    f = budget.grid(points=2001)
    pump_source = budget.Source(
        "Pump, UP and DN on for the PFD overlap", "pump_current", f,
        budget.gated_pump_psd(f, pump["freqs"], pump["on"], pump["off"], duty, f_ref))

    # filter resistor: the kit's noise, as a share of 4kTR, on the fitted R
    resistor_source = budget.Source("Filter resistor (rppd)", "resistor_voltage", lf["freqs"],
                                    lf["ratio"] * budget.thermal_psd(lf["r"], temp))

    per_code = [edge_source(f"DTC at code {code}", "reference_edge",
                            [row for row in dtc if row["code"] == code], vdd) for code in codes]
    if len(per_code) == 1:
        dtc_source = per_code[0]
    else:
        dtc_source = budget.Source(f"DTC, mean of codes {', '.join(map(str, codes))}",
                                   "reference_edge", per_code[0].frequencies,
                                   np.mean([part.psd for part in per_code], axis=0),
                                   tuple(per_code))
    sources = [pump_source, resistor_source,
               edge_source("Reference receiver", "reference_edge", rx, vdd), dtc_source,
               edge_source("C2C_FB and MMD", "reference_edge", chain["feedback"] + mmd, vdd),
               edge_source("CML_DIV2", "divider_edge", chain["divider"], vdd),
               edge_source("OUT_GATE, C2C and DRV", "lane_edge", chain["lane"], vdd)]

    at = np.sqrt(budget.resample(np.array([1e4, 1e6, 1e9]), pump["freqs"], pump["on"]))
    gated = np.sqrt(budget.resample(np.array([1e4, 1e6]), f, pump_source.psd))
    band = (lf["freqs"] >= 1e4) & (lf["freqs"] <= 1e8)
    lines = [
        f"# pump at {vtune:.3f} V from BIAS: UP {pump['up'] * 1e6:.1f} uA, "
        f"UP - DN {pump['net'] * 1e6:+.2f} uA, off {pump['leak'] * 1e9:+.3f} nA",
        f"# pump on: {at[0] * 1e12:.2f} / {at[1] * 1e12:.2f} / {at[2] * 1e12:.2f} pA/rtHz at "
        f"10 kHz / 1 MHz / 1 GHz; off: "
        f"{np.sqrt(budget.resample(1e6, pump['freqs'], pump['off'])) * 1e12:.4f} pA/rtHz at "
        f"1 MHz; duty {duty:.4f} ({overlap * 1e12:.0f} ps of {1e9 / f_ref:.0f} ns)",
        f"# pump over a period: {gated[0] * 1e12:.2f} / {gated[1] * 1e12:.2f} pA/rtHz "
        "at 10 kHz / 1 MHz",
        f"# filter from its impedance: R {lf['r'] / 1e3:.3f} kOhm, C1 {lf['c1'] * 1e12:.2f} pF, "
        f"C2 {lf['c2'] * 1e12:.3f} pF; noise over 4kT Re(Z) {lf['ratio'][band].min():.3f} "
        f"to {lf['ratio'][band].max():.3f} over 10 kHz to 100 MHz",
    ]
    lines += edge_lines("ref_rx", rx)
    for code in codes:
        lines += edge_lines(f"dtc {code}", [row for row in dtc if row["code"] == code])
    lines.append(f"# CML_DIV2 in the chain decks: {chain['view']}")
    lines += edge_lines("divider", chain["divider"])
    lines += edge_lines("c2c_fb", chain["feedback"])
    lines += edge_lines("mmd", mmd)
    lines += edge_lines("lane", chain["lane"])
    return Measurement(sources, lines, dict(r=lf["r"], c1=lf["c1"], c2=lf["c2"]))


# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------
def hand_loop(corner_name, temp, filter_fit):
    """Loop of a hand run: the datasheet's pump currents and VCO gain at the corner
    of the same process, the filter as this run measured it."""
    up, dn = HAND_PUMP[corner_name]
    parameters = dict(pump_up=up, pump_dn=dn, lf_c1=filter_fit["c1"], lf_r=filter_fit["r"],
                      lf_c2=filter_fit["c2"])
    return budget.loop_from_parameters(
        parameters, HAND_KVCO[corner_name], budget.LOOP_TT["division"], temperature=temp,
        source=f"datasheet pump and VCO gain at {corner_name}, filter from its impedance")


def save_sources(path, sources):
    """Every source and part as frequencies, density, name and kind, numbered in turn."""
    arrays = {}
    everything = [part for source in sources for part in (source, *source.parts)]
    for k, part in enumerate(everything):
        arrays[f"f_{k}"] = part.frequencies
        arrays[f"psd_{k}"] = part.psd
        arrays[f"name_{k}"] = np.array([part.name, part.kind])
    np.savez_compressed(path, **arrays)


def main(loop_params=None, vco_ps=budget.VCO_PLACEHOLDER_PS):
    name, vdd, temp = common.corner()
    like = common.like_corner()
    if like not in LOCK_VTUNE:
        raise MeasureError(f"no hand-run lock point for corner {name}")
    workdir = common.work_dir("jitter")
    timer = common.Timer()
    codes = tuple(int(code) for code in
                  os.environ.get("JITTER_DTC_CODES", ",".join(map(str, DTC_CODES))).split(","))
    sources, lines, filter_fit = measure_sources(f"jitter {name}", workdir, LOCK_VTUNE[like],
                                                 OVERLAP[like], codes, timer)
    loop_params = hand_loop(like, temp, filter_fit) if loop_params is None else loop_params
    result = budget.jitter_budget(loop_params, sources)
    save_sources(workdir / "sources.npz", sources)

    for line in budget.loop_lines(loop_params) + lines:
        print(line)
    print(f"# jitter at {budget.output_frequency(loop_params) / 1e9:.5f} GHz over "
          f"{budget.BAND[0] / 1e3:g} kHz to {budget.BAND[1] / 1e6:g} MHz, {name}, "
          "estimate from .noise")
    for source in sources:
        print(f"# {source.name:<40s} {result['jitter'][source.name] * 1e12:8.4f} ps rms")
        for part in source.parts:
            alone = budget.jitter_budget(loop_params, [part])["total"]
            print(f"#   {part.name:<38s} {alone * 1e12:8.4f} ps rms")
    print(f"# {'Measured sources':<40s} {result['total'] * 1e12:8.4f} ps rms")
    print(f"# {'VCO, placeholder, not measured':<40s} {vco_ps:8.4f} ps rms")
    print(f"# {'Total with the VCO placeholder':<40s} "
          f"{budget.total([result['total'], vco_ps * 1e-12]) * 1e12:8.4f} ps rms")
    for line in timer.lines():
        print(line)
    names = ["pump", "resistor", "ref_rx", "dtc", "mmd", "divider", "lane"]
    for label, source in zip(names, sources):
        common.emit(f"{label}_jitter_ps", result["jitter"][source.name] * 1e12)
    common.emit("measured_jitter_ps", result["total"] * 1e12)


if __name__ == "__main__":
    main()
