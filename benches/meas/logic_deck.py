# ==============================================================================
#  logic_deck.py        whole logic in the loop decks
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np

from . import common, cosim
from .common import MeasureError
from .preset import T_REF

BEHAVIOURAL = common.ROOT / "benches" / "behavioural"
PLANT_SV = BEHAVIOURAL / "plant.sv"
PLANT_SP = BEHAVIOURAL / "plant.sp"

# The decks start near lock, so CALIBRATE is the start that keeps vtune and
# phase. ACQUIRE would preset vtune to mid supply.
START = "CALIBRATE"

# These logic outputs keep their own node names. The others are observed on
# lg_ nodes, beside the fixed sources that hold those inputs of the deck.
DRIVING = ("mod15", "mod17", "ref_lost", "freeze", "preset", "pw_clear", "lock")
OBSERVED_STATES = tuple(f"lg_state{bit}" for bit in range(3, -1, -1))
LOGIC_VECTORS = (["v(freeze)", "v(preset)", "v(lock)", "v(lg_gate_en)", "v(lg_lms_en)",
                  "v(lg_band2)", "v(lg_band1)", "v(lg_band0)"]
                 + [f"v(t{bit})" for bit in range(6, -1, -1)]
                 + [f"v({node})" for node in OBSERVED_STATES])


def node(port):
    """Deck node of one logic output port."""
    if port.startswith("dtc_code"):
        return "d" + port[len("dtc_code"):]
    if port.startswith("trim_code"):
        return "t" + port[len("trim_code"):]
    return port if port in DRIVING else f"lg_{port}"


def settings(lock_point, fraction, probe, reset_release, start=START):
    """Register values of the deck's start: the lock point's band, trim and gain, and
    a CONTROL write late enough that the pump is released after the probe."""
    return cosim.logic_settings(fraction, lock_point["band"], lock_point["trim"],
                                lock_point["gain"], start=start,
                                control_edge=cosim.control_edge(probe, reset_release))


def held_settings(lock_point, fraction):
    """Register values with the CONTROL write past any deck's end, so the logic stays
    in IDLE and holds the pump frozen."""
    return cosim.logic_settings(fraction, lock_point["band"], lock_point["trim"],
                                lock_point["gain"], control_edge=cosim.LAST_CONTROL_EDGE)


def latest_release(logic, reset_release):
    """Latest time at which the loop controls can follow the CONTROL write."""
    return reset_release + (logic["CONTROL_EDGE"] + cosim.CONTROL_TO_RELEASE) * T_REF


# ------------------------------------------------------------------------------
#  Transistor deck
# ------------------------------------------------------------------------------
def transistor_lines(vvp, vdd):
    """Whole logic on synth_core's nodes. freeze, preset and pw_clear drive the core,
    and en_bias, en_vco, band and gate_en are observed beside the deck's sources."""
    return cosim.logic_netlist_lines(vvp, cosim.LOGIC_INPUTS,
                                     [node(port) for port in cosim.LOGIC_OUTPUTS], vdd)


# ------------------------------------------------------------------------------
#  Settling and behavioural decks
# ------------------------------------------------------------------------------
DIVIDED_OUTPUTS = ("mmd_out",) + cosim.LOGIC_OUTPUTS[2:]


def divided_top(logic):
    """Icarus top of the behavioural dividers and the whole logic: the VCO comes in
    ahead of the logic's inputs, the MMD output goes out in place of the moduli."""
    assignments = ", ".join(f".{name}({value})" for name, value in sorted(logic.items()))
    inputs, outputs = len(cosim.LOGIC_INPUTS), len(DIVIDED_OUTPUTS)
    top = len(cosim.LOGIC_OUTPUTS) - 1
    return "\n".join([
        "`timescale 1ps/1fs",
        f"module divided_top (input logic [{inputs}:0] din, output logic [{outputs - 1}:0] dout);",
        "  logic mmd_out;",
        f"  logic [{top}:0] logic_out;",
        f"  vco_dividers dividers (.vco(din[{inputs}]), .mod15(logic_out[{top}]),",
        f"                         .mod17(logic_out[{top - 1}]), .mmd_out(mmd_out));",
        f"  logic_cosim #({assignments})",
        f"      core (.din(din[{inputs - 1}:0]), .dout(logic_out));",
        f"  assign dout = {{mmd_out, logic_out[{top - 2}:0]}};",
        "endmodule",
        "",
    ])


def build_divided(run_dir, logic):
    """Compile the divided top with the plant's dividers and return the .vvp path."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top = run_dir / "divided_top.sv"
    top.write_text(divided_top(logic))
    vvp = run_dir / "divided_top.vvp"
    vvp.unlink(missing_ok=True)
    if not PLANT_SV.exists():
        raise MeasureError(f"missing {PLANT_SV}")
    proc = subprocess.run(["iverilog", "-g2012", "-s", "divided_top", "-o", str(vvp), str(top),
                           str(PLANT_SV), *[str(f) for f in cosim.logic_sources()]],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise MeasureError(f"iverilog failed: {proc.stderr.strip()[:400]}")
    return vvp


def divided_lines(vvp, vdd, inputs, outputs, digital=(), name="logic", delay=10e-12):
    """d_cosim of the divided top. INPUTS are event nodes, the VCO's first. OUTPUTS
    are deck nodes in DIVIDED_OUTPUTS order, reached through one dac bridge except
    for the ports in DIGITAL, whose nodes are event nodes."""
    inputs, outputs = list(inputs), list(outputs)
    if len(inputs) != len(cosim.LOGIC_INPUTS) + 1 or len(outputs) != len(DIVIDED_OUTPUTS):
        raise MeasureError(f"need {len(cosim.LOGIC_INPUTS) + 1} inputs and "
                           f"{len(DIVIDED_OUTPUTS)} outputs")
    unknown = set(digital) - set(DIVIDED_OUTPUTS)
    if unknown:
        raise MeasureError(f"unknown logic outputs {sorted(unknown)}")
    events = [out if port in digital else f"q_{port}"
              for port, out in zip(DIVIDED_OUTPUTS, outputs)]
    bridged = [(f"q_{port}", out) for port, out in zip(DIVIDED_OUTPUTS, outputs)
               if port not in digital]
    return [
        f"a{name} [{' '.join(inputs)}] [{' '.join(events)}] {name}_core",
        f'.model {name}_core d_cosim simulation="ivlng" sim_args=["{Path(vvp).resolve()}"] '
        f"delay={delay:g}",
        f"a{name}_dac [{' '.join(q for q, _ in bridged)}] [{' '.join(n for _, n in bridged)}] "
        f"{name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "t_rise=25p t_fall=25p",
    ]


def plant_text():
    if not PLANT_SP.exists():
        raise MeasureError(f"missing {PLANT_SP}")
    return PLANT_SP.read_text()


# ------------------------------------------------------------------------------
#  Judgement
# ------------------------------------------------------------------------------
def rise_after(t, wave, high, after):
    """First rise of WAVE through half of HIGH after AFTER, or None."""
    rises = common.crossings(t, wave, high / 2, "rise")
    rises = rises[rises > after]
    return float(rises[0]) if rises.size else None


def report(t, waves, vdd, probe, band, label, start=START):
    """Print what the logic did in one run and return its pump release and flags.

    WAVES are the LOGIC_VECTORS of the run. The start state must be reached and the
    pump released after PROBE, or the run cannot be judged."""
    waves = list(waves)
    if len(waves) != len(LOGIC_VECTORS):
        raise MeasureError(f"{len(waves)} logic waveforms, expected {len(LOGIC_VECTORS)}")
    freeze, preset, lock, gate, lms = waves[:5]
    band_bits, trim_bits, state_bits = waves[5:8], waves[8:15], waves[15:]
    states = cosim.state_sequence(t, state_bits, vdd)
    for time, name in states:
        print(f"# {label} logic state {name:12s} from {time * 1e9:9.2f} ns")
    entered = [time for time, name in states if name == start]
    if not entered:
        raise MeasureError(f"the logic never entered {start}")
    release = cosim.release_time(t, freeze, vdd, after=probe)

    def word(bits, time):
        return int(sum(int(np.interp(time, t, b) > vdd / 2) << (len(bits) - 1 - k)
                       for k, b in enumerate(bits)))

    logic_band = word(band_bits, t[-1])
    trims = (word(trim_bits, release), word(trim_bits, t[-1]))
    flags = dict(release=release, entered=entered[0], band=logic_band,
                 preset=rise_after(t, preset, vdd, 0.0),
                 lms=rise_after(t, lms, vdd, 0.0), trims=trims,
                 gate=rise_after(t, gate, vdd, 0.0), lock=rise_after(t, lock, vdd, 0.0),
                 refrozen=bool(np.any(freeze[t > release + T_REF] > vdd / 2)),
                 states=[name for _, name in states])

    def when(time):
        return "never" if time is None else f"{time * 1e9:.2f} ns"

    print(f"# {label} logic: {start} at {entered[0] * 1e9:.2f} ns, pump released at "
          f"{release * 1e9:.2f} ns, frozen again {'yes' if flags['refrozen'] else 'no'}, "
          f"preset {when(flags['preset'])}, LMS on {when(flags['lms'])}, trim {trims[0]} "
          f"at the release and {trims[1]} at the end, gate {when(flags['gate'])}, "
          f"lock {when(flags['lock'])}, band {logic_band} against {band}")
    return flags
