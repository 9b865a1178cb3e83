# ==============================================================================
#  test_cosim.py        modulator reference, Icarus agreement, decoding
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from meas import common, cosim, logic_deck  # noqa: E402
from meas.common import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
#  Reference arithmetic
# ------------------------------------------------------------------------------
def test_reference_quarter_fraction():
    # 0.25, 0.5, 0.75 and 0 of a period at 100 codes a period, plus the spare
    # code, after two edges that still carry the reset state
    steps = cosim.reference(16384, 1600, 10)
    assert steps[:2] == [(16, 1), (16, 1)]
    assert steps[2:] == [(16, 26), (16, 51), (17, 76), (16, 1)] * 2

    # an MMD that takes its modulus at once wants the 17 one edge later
    steps = cosim.reference(16384, 1600, 10, mmd_latency=0)
    assert steps[2:] == [(16, 26), (16, 51), (16, 76), (17, 1)] * 2


def test_reference_negative_fraction_uses_15_and_16():
    moduli = [m for m, _ in cosim.reference(-26214, 1600, 5002)[2:]]
    assert set(moduli) == {15, 16}
    assert np.mean(moduli) == pytest.approx(16 - 26214 / 65536, abs=1 / 5000)


def test_reference_error_feedback_keeps_mean():
    # At F = 16384 and 100.8125 codes a period plain rounding leaves a fixed
    # error on each of the four leads. The carried error must cancel it down to
    # the rounding of the product to 1/16 code.
    steps = cosim.reference(16384, 1613, 6402)[2:]
    leads = [(k * 16384) % 65536 / 65536 for k in range(1, 6401)]
    exact = np.mean([r * 1613 / 16 for r in leads])
    sixteenths = np.mean([np.floor(r * 1613 + 0.5) / 16 for r in leads])
    rounded = np.mean([np.floor(r * 1613 / 16 + 0.5) for r in leads])
    codes = np.mean([c - 1 for _, c in steps])
    assert codes == pytest.approx(sixteenths, abs=1e-3)
    assert codes == pytest.approx(exact, abs=1 / 64)
    assert abs(rounded - exact) > 0.05


def test_reference_saturates_and_rejects_bad_values():
    assert max(c for _, c in cosim.reference(26214, 4095, 50)) == 127
    with pytest.raises(MeasureError):
        cosim.reference(30000, 1600, 4)
    with pytest.raises(MeasureError):
        cosim.reference(100, 5000, 4)


# ------------------------------------------------------------------------------
#  Icarus against the reference
# ------------------------------------------------------------------------------
BENCH = """`timescale 1ps/1ps
module bench;
  logic clk_fb = 1'b0, clk_ref = 1'b0, rst_n = 1'b0;
  wire [16:0] dout;
  cosim_top dut (.din({clk_fb, clk_ref, 1'b0, rst_n}), .dout(dout));
  initial #4000 forever #4000 clk_fb = !clk_fb;
  initial #2000 forever #4000 clk_ref = !clk_ref;
  initial #22000 rst_n = 1'b1;
  always @(posedge clk_fb) #4000 $display("edge %0t %b", $time - 4000, dout);
  initial #(8000 * CYCLES) $finish;
endmodule
"""


def run_icarus(tmp_path, fraction, gain, cycles, servo=False):
    run_dir = tmp_path / f"f{fraction & 0xffff}"
    cosim.build(run_dir, fraction, gain, 40, False, servo, 8)
    bench = run_dir / "bench.sv"
    bench.write_text(BENCH.replace("CYCLES", str(cycles + 6)))
    vvp = run_dir / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(vvp), str(bench),
                    str(run_dir / "cosim_top.sv")] + [str(f) for f in cosim.sources()],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True,
                          text=True).stdout
    rows = []
    for line in text.splitlines():
        if line.startswith("edge "):
            _, time, bits = line.split()
            rows.append((int(time), [int(b) for b in bits]))
    return rows


@pytest.mark.parametrize("fraction, gain", [(16384, 1613), (-26214, 651), (655, 2000)])
def test_icarus_matches_reference(tmp_path, fraction, gain):
    rows = run_icarus(tmp_path, fraction, gain, 200)
    after_reset = [bits for time, bits in rows if time > 22000]
    active = after_reset[cosim.FIRST_ACTIVE_EDGE - 1:][:200]
    assert len(active) == 200
    decoded = [cosim.modulus_and_code(bits) for bits in active]
    assert decoded == cosim.reference(fraction, gain, 200)
    # trim preset passes through, ref_lost stays low with the reference running
    assert all(int("".join(map(str, b[9:16])), 2) == 40 and b[16] == 0 for b in active)
    # reset state before the first active edge
    assert cosim.modulus_and_code(after_reset[0]) == (16, 1)


def test_icarus_servo_parameter_reaches_the_trim(tmp_path):
    # bb held low means the flop's clock is early, so the trim climbs. The
    # first two steps need a full count of 128 zeros, and each later step in
    # the same direction comes after half the count of the one before, down to 2
    rows = run_icarus(tmp_path, 16384, 1600, 400, servo=True)
    trims = [int("".join(map(str, bits[9:16])), 2) for _, bits in rows]
    assert trims[0] == 40
    assert all(b - a in (0, 1) for a, b in zip(trims, trims[1:]))
    steps = [k for k in range(1, len(trims)) if trims[k] != trims[k - 1]]
    assert steps[0] >= 128
    gaps = [b - a for a, b in zip(steps, steps[1:])]
    assert gaps[:6] == [128, 64, 32, 16, 8, 4]
    assert len(gaps) > 6 and set(gaps[6:]) == {2}


def test_build_rejects_out_of_range(tmp_path):
    with pytest.raises(MeasureError):
        cosim.build(tmp_path, 16384, 1600, 200, False, False, 8)
    with pytest.raises(MeasureError):
        cosim.build(tmp_path, -30000, 1600, 64, False, False, 8)


# ------------------------------------------------------------------------------
#  Netlist and decoding
# ------------------------------------------------------------------------------
def test_netlist_lines_order_and_levels():
    outs = [f"o{k}" for k in range(17)]
    lines = cosim.netlist_lines("/x/top.vvp", ["fb", "ref", "bb", "rn"], outs, 1.2)
    text = "\n".join(lines)
    assert "[fb ref bb rn]" in text
    assert "[" + " ".join(outs) + "]" in text
    assert "in_low=0.6 in_high=0.6" in text
    assert "out_high=1.2" in text and "t_rise=2.5e-11" in text
    assert 'sim_args=["/x/top.vvp"]' in text
    assert "in_low={vdd/2}" in "\n".join(
        cosim.netlist_lines("/x/top.vvp", ["a", "b", "c", "d"], outs, "{vdd}"))
    with pytest.raises(MeasureError):
        cosim.netlist_lines("/x/top.vvp", ["a", "b", "c"], outs, 1.2)
    with pytest.raises(MeasureError):
        cosim.netlist_lines("/x/top.vvp", ["a", "b", "c", "d"], outs, 1.2, edge=5e-12)


def synthetic(rows, period=8e-9, vdd=1.2, delay=30e-12):
    """Clock and output bits that change DELAY after each rising edge."""
    t = np.arange(0, period * (len(rows) + 1), 5e-12)
    phase = ((t - period / 2) % period) / period
    clock = np.where((phase < 0.5) & (t >= period / 2), vdd, 0.0)
    index = np.clip(((t - period / 2 - delay) // period).astype(int), -1, len(rows) - 1)
    bits = []
    for column in range(len(rows[0])):
        values = np.array([r[column] for r in rows] + [0])
        bits.append(vdd * values[index])
    return t, clock, bits


def test_sample_outputs_reads_each_edge():
    rows = [[0, 1] + [0, 0, 1, 1, 0, 1, 0] + [0] * 7 + [0],
            [1, 0] + [1, 1, 1, 1, 1, 1, 1] + [1] * 7 + [1],
            [0, 0] + [0, 0, 0, 0, 0, 0, 1] + [0] * 7 + [0]]
    t, clock, bits = synthetic(rows)
    edges, sampled = cosim.sample_outputs(t, clock, bits, 0.6, 4e-9)
    assert len(edges) == 3
    assert [cosim.modulus_and_code(r) for r in sampled] == [(17, 26), (15, 127), (16, 1)]
    delays = cosim.output_delays(t, clock, bits, 0.6)
    assert delays.min() == pytest.approx(30e-12, abs=6e-12)
    assert delays.max() == pytest.approx(30e-12, abs=6e-12)


def test_decoding_rejects_bad_input():
    with pytest.raises(MeasureError):
        cosim.modulus_and_code([1, 1] + [0] * 15)
    with pytest.raises(MeasureError):
        cosim.modulus_and_code([0] * 16)
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        cosim.sample_outputs(t, np.zeros(100), [np.zeros(50)], 0.6, 4e-9)
    with pytest.raises(MeasureError):
        cosim.sample_outputs(t, np.zeros(100), [np.zeros(100)], 0.6, 4e-9)
    with pytest.raises(MeasureError):
        cosim.output_delays(t, np.zeros(100), [np.zeros(100)], 0.6)


# ------------------------------------------------------------------------------
#  Whole logic: parameters
# ------------------------------------------------------------------------------
def test_logic_settings_pass_values_and_start():
    settings = cosim.logic_settings(-26214, 7, 127, 0x7D0, start="ACQUIRE", lms_step=15,
                                    servo_off=True, control_edge=255)
    assert settings["FRACTION"] == -26214 and settings["GAIN"] == 0x7D0
    assert settings["START"] == 1 and settings["SERVO_OFF"] == 1 and settings["LMS_OFF"] == 0
    assert cosim.logic_settings(0, 0, 0, 0x010)["START"] == 2


@pytest.mark.parametrize("change", [
    dict(fraction=26215), dict(fraction=-26215), dict(band=8), dict(band=-1), dict(trim=128),
    dict(gain=0x00F), dict(gain=0x7D1), dict(lms_step=16), dict(control_edge=6),
    dict(control_edge=256), dict(start="REFUSED"), dict(start=3), dict(fraction="16384"),
    dict(gain=967.5), dict(band=None), dict(trim=True), dict(lms_off=1)])
def test_logic_settings_refuse_bad_and_garbled(change):
    values = dict(fraction=16384, band=5, trim=64, gain=967)
    values.update(change)
    with pytest.raises(MeasureError):
        cosim.logic_settings(**values)


def test_control_edge_follows_probe():
    # rst_n at 30 ns: the release edge c + 2 lies 1.5 to 2.5 periods after the probe
    assert cosim.control_edge(110e-9, 30e-9) == 11
    assert cosim.control_edge(112e-9, 30e-9) == 11
    assert cosim.control_edge(140e-9, 30e-9) == 15
    for probe in (110e-9, 112e-9, 140e-9, 333e-9):
        edge = cosim.control_edge(probe, 30e-9)
        earliest = 30e-9 + (edge + cosim.CONTROL_TO_RELEASE - 1) * 8e-9
        assert probe + 1.5 * 8e-9 <= earliest < probe + 2.5 * 8e-9
    # a probe before the fraction has settled, or before rst_n, cannot be used
    for probe in (80e-9, 109e-9, 20e-9):
        with pytest.raises(MeasureError):
            cosim.control_edge(probe, 30e-9)
    with pytest.raises(MeasureError):
        cosim.control_edge(3e-6, 30e-9)


def test_logic_sources_need_the_wrapper(monkeypatch, tmp_path):
    monkeypatch.setattr(cosim, "LOGIC_WRAPPER", tmp_path / "missing.sv")
    with pytest.raises(MeasureError):
        cosim.logic_sources()
    monkeypatch.setattr(cosim, "RTL", tmp_path)
    with pytest.raises(MeasureError):
        cosim.build_logic(tmp_path, cosim.logic_settings(0, 3, 64, 966))


def test_logic_netlist_lines_order():
    outs = [f"o{k}" for k in range(len(cosim.LOGIC_OUTPUTS))]
    ins = [f"i{k}" for k in range(8)]
    text = "\n".join(cosim.logic_netlist_lines("/x/top.vvp", ins, outs, 1.2))
    assert "[" + " ".join(ins) + "]" in text and "[" + " ".join(outs) + "]" in text
    assert "logic_in_clk_fb logic_in_clk_ref" in text
    assert text.index("logic_out_freeze") < text.index("logic_out_state0")
    assert len(cosim.LOGIC_OUTPUTS) == cosim.VECTOR_BITS
    with pytest.raises(MeasureError):
        cosim.logic_netlist_lines("/x/top.vvp", ins[:4], outs, 1.2)
    with pytest.raises(MeasureError):
        cosim.logic_netlist_lines("/x/top.vvp", ins, outs[:17], 1.2)
    # a 33-bit vector would hang d_cosim at its first step
    with pytest.raises(MeasureError):
        cosim.bridge_lines("/x/top.vvp", ins, outs + ["extra"], 1.2, cosim.LOGIC_INPUTS,
                           cosim.LOGIC_OUTPUTS + ("extra",), "logic", 10e-12, 25e-12)


# ------------------------------------------------------------------------------
#  Whole logic in Icarus
# ------------------------------------------------------------------------------
LOGIC_BENCH = """`timescale 1ps/1ps
module bench;
  logic clk_fb = 1'b0, clk_ref = 1'b0, rst_n = 1'b0, bb = 1'b0;
  integer edges = 0, fb_edges = 0;
  wire [31:0] dout;
  cosim_top dut (.din({clk_fb, clk_ref, bb, rst_n, 1'b1, 1'b0, 1'b0, 1'b0}), .dout(dout));
  initial #4000 forever #4000 clk_fb = !clk_fb;
  initial #2000 forever #4000 clk_ref = !clk_ref;
  initial #25000 rst_n = 1'b1;
  always @(posedge clk_fb) begin
    fb_edges = fb_edges + 1;
    if (fb_edges % 3 == 0) bb <= !bb;
  end
  always @(posedge clk_ref) if (rst_n) begin
    edges = edges + 1;
    #1000 $display("edge %0d %b %b%b", edges, dout, dut.core.core.align,
                   dut.core.core.servo_en);
  end
  initial begin
    #(8000 * CYCLES);
    $display("registers %0d %0d %0d %0d %0d", $signed(dut.core.core.registers.fraction),
             dut.core.core.registers.band, dut.core.core.registers.trim,
             dut.core.core.registers.gain, dut.core.core.registers.lms_step);
    $finish;
  end
endmodule
"""


def run_logic(tmp_path, settings, cycles):
    run_dir = tmp_path / f"s{settings['START']}_{settings['CONTROL_EDGE']}"
    cosim.build_logic(run_dir, settings)
    bench = run_dir / "bench.sv"
    bench.write_text(LOGIC_BENCH.replace("CYCLES", str(cycles)))
    vvp = run_dir / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(vvp), str(bench),
                    str(run_dir / "cosim_top.sv")] + [str(f) for f in cosim.logic_sources()],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True,
                          text=True).stdout
    rows, registers = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[0] == "edge":
            rows[int(words[1])] = dict(zip(cosim.LOGIC_OUTPUTS + ("align", "servo_en"),
                                           map(int, words[2] + words[3])))
        elif words[0] == "registers":
            registers = [int(w) for w in words[1:]]
    return rows, registers


def state_of(row):
    return cosim.STATES[int("".join(str(row[f"state{b}"]) for b in range(3, -1, -1)), 2)]


def test_logic_calibrate_start_edges(tmp_path):
    settings = cosim.logic_settings(-26214, 5, 40, 967, lms_step=8, control_edge=10)
    rows, registers = run_logic(tmp_path, settings, 30)
    assert registers == [-26214, 5, 40, 967, 8]
    for edge, row in rows.items():
        assert state_of(row) == ("IDLE" if edge <= 10 else "CALIBRATE"), edge
        running = edge >= 12
        assert row["freeze"] == (not running), edge
        assert row["en_vco"] == row["en_bias"] == row["lms_en"] == row["servo_en"] == running
        assert row["preset"] == row["align"] == row["gate_en"] == row["lock"] == 0
        assert row["ref_lost"] == 0
    # BAND written on edge 5 reaches the output three edges later
    assert [rows[k]["band2"] * 4 + rows[k]["band1"] * 2 + rows[k]["band0"] for k in (7, 8, max(rows))] \
        == [3, 5, 5]


def test_logic_fraction_reaches_the_modulator_before_the_probe(tmp_path):
    # FRACTION is taken on edge 3 (46 ns), the sequencer passes it on at edge 4
    # and the modulator at the clk_fb edge of 56 ns. The DTC code follows two
    # clk_fb edges later (72 ns, row 7), and the first 17 follows the first carry.
    settings = cosim.logic_settings(16384, 5, 64, 967, control_edge=10)
    rows, _ = run_logic(tmp_path, settings, 30)
    codes = {k: int("".join(str(r[f"dtc_code{b}"]) for b in range(6, -1, -1)), 2)
             for k, r in rows.items()}
    assert [codes[k] for k in range(5, 11)] == [1, 1, 16, 31, 47, 1]
    assert min(k for k, r in rows.items() if r["mod17"]) == 9
    # the probe rule of cosim.control_edge covers the worst reference phase
    worst_first_grid_edge = (4 + 1 + 3) * 8e-9
    assert worst_first_grid_edge + 8e-9 < cosim.PROBE_AFTER_RESET * 8e-9


def test_logic_acquire_start_presets_and_holds_the_pump(tmp_path):
    settings = cosim.logic_settings(16384, 2, 64, 967, start="ACQUIRE", control_edge=7)
    rows, _ = run_logic(tmp_path, settings, 50)
    assert state_of(rows[7]) == "IDLE" and state_of(rows[8]) == "ACQUIRE"
    assert [k for k, r in rows.items() if r["preset"]] == list(range(10, 42))
    assert [k for k, r in rows.items() if r["align"]] == list(range(10, 42))
    assert min(k for k, r in rows.items() if not r["freeze"]) == 41
    assert all(r["freeze"] for k, r in rows.items() if k < 41)
    assert all(not r["lms_en"] for r in rows.values())
    assert all(r["servo_en"] == (k >= 41) for k, r in rows.items())
    assert all(r["en_vco"] == (k >= 9) for k, r in rows.items())


def test_logic_bias_start_leaves_the_oscillator_off(tmp_path):
    settings = cosim.logic_settings(0, 3, 64, 966, start="BIAS", control_edge=7)
    rows, _ = run_logic(tmp_path, settings, 20)
    assert state_of(rows[8]) == "BIAS"
    assert all(r["en_bias"] == (k >= 9) and not r["en_vco"] and r["freeze"]
               for k, r in rows.items())


# ------------------------------------------------------------------------------
#  Whole logic: decoding
# ------------------------------------------------------------------------------
def state_waves(steps, high=1.2, step=10e-12, stop=100e-9):
    """Four state bits holding VALUE from each (time, value); -1 drives mid-level."""
    t = np.arange(0, stop, step)
    bits = np.zeros((4, t.size))
    for start, value in steps:
        for k in range(4):
            level = 0.5 if value < 0 else value >> (3 - k) & 1
            bits[k, t >= start] = high * level
    return t, list(bits)


def test_state_sequence_known_answer():
    # 5 to 6 passes through 4 for 20 ps while the bridges' edges cross
    t, bits = state_waves([(0, 0), (20e-9, 5), (60e-9, 4), (60.02e-9, 6), (80e-9, 8)])
    runs = cosim.state_sequence(t, bits, 1.2)
    assert [name for _, name in runs] == ["IDLE", "CALIBRATE", "LOCKED", "FAULT"]
    assert [time * 1e9 for time, _ in runs] == pytest.approx([0, 20, 60.02, 80], abs=0.011)
    # bit order: 4 must not read as 2
    t, bits = state_waves([(0, 4)])
    assert cosim.state_sequence(t, bits, 1.2)[0][1] == "ACQUIRE"


def test_state_sequence_unknown_and_garbled():
    t, bits = state_waves([(0, -1), (30e-9, 0), (50e-9, 12)])
    assert [n for _, n in cosim.state_sequence(t, bits, 1.2)] == ["unknown", "IDLE", "invalid 12"]
    with pytest.raises(MeasureError):
        cosim.state_sequence(t, bits[:3], 1.2)
    with pytest.raises(MeasureError):
        cosim.state_sequence(t, [b[:-1] for b in bits], 1.2)


def test_release_time_takes_the_first_fall_after():
    t = np.linspace(0, 100e-9, 10001)
    freeze = np.where((t < 20e-9) | ((t > 40e-9) & (t < 70e-9)), 1.2, 0.0)
    assert cosim.release_time(t, freeze, 1.2) == pytest.approx(20e-9, abs=20e-12)
    assert cosim.release_time(t, freeze, 1.2, after=30e-9) == pytest.approx(70e-9, abs=20e-12)
    with pytest.raises(MeasureError):
        cosim.release_time(t, freeze, 1.2, after=80e-9)
    with pytest.raises(MeasureError):
        cosim.release_time(t, np.full(t.size, 1.2), 1.2)


# ------------------------------------------------------------------------------
#  Loop decks with the whole logic
# ------------------------------------------------------------------------------

def test_deck_nodes_of_logic_outputs():
    nodes = [logic_deck.node(port) for port in cosim.LOGIC_OUTPUTS]
    assert nodes[:9] == ["mod15", "mod17", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
    assert nodes[9:17] == ["t6", "t5", "t4", "t3", "t2", "t1", "t0", "ref_lost"]
    assert "freeze" in nodes and "preset" in nodes and "pw_clear" in nodes
    assert "lg_gate_en" in nodes and "lg_en_vco" in nodes and "gate_en" not in nodes
    assert nodes[-4:] == list(logic_deck.OBSERVED_STATES)


def test_deck_settings_place_the_release_after_the_probe():
    point = dict(band=5, trim=64, gain=967)
    logic = logic_deck.settings(point, 16384, 110e-9, 30e-9)
    assert logic["START"] == cosim.STARTS["CALIBRATE"] and logic["CONTROL_EDGE"] == 11
    assert logic_deck.latest_release(logic, 30e-9) == pytest.approx(134e-9)
    assert logic_deck.held_settings(point, 16384)["CONTROL_EDGE"] == cosim.LAST_CONTROL_EDGE
    with pytest.raises(MeasureError):
        logic_deck.settings(dict(point, band=9), 16384, 110e-9, 30e-9)


def test_divided_lines_bridge_all_but_events():
    outs = [f"n{k}" for k in range(len(logic_deck.DIVIDED_OUTPUTS))]
    ins = [f"e{k}" for k in range(9)]
    lines = logic_deck.divided_lines("/x/t.vvp", 1.2, ins, outs, digital=("mmd_out",))
    assert lines[0].startswith("alogic [e0 e1") and " [n0 q_dtc_code6" in lines[0]
    assert lines[2].startswith("alogic_dac [q_dtc_code6") and "n0" not in lines[2].split("]")[1]
    assert len(logic_deck.DIVIDED_OUTPUTS) == cosim.VECTOR_BITS - 1
    with pytest.raises(MeasureError):
        logic_deck.divided_lines("/x/t.vvp", 1.2, ins[:8], outs)
    with pytest.raises(MeasureError):
        logic_deck.divided_lines("/x/t.vvp", 1.2, ins, outs, digital=("mod15",))


def test_divided_top_compiles_and_needs_the_plant(tmp_path, monkeypatch):
    logic = cosim.logic_settings(16384, 5, 64, 967)
    assert logic_deck.build_divided(tmp_path / "good", logic).exists()
    text = logic_deck.divided_top(logic)
    assert "input logic [8:0] din" in text and "output logic [30:0] dout" in text
    monkeypatch.setattr(logic_deck, "PLANT_SV", tmp_path / "missing.sv")
    with pytest.raises(MeasureError):
        logic_deck.build_divided(tmp_path / "bad", logic)


def logic_waves(t, vdd=1.2, enter=86e-9, release=94e-9, gate=None):
    """LOGIC_VECTORS of a CALIBRATE start; trim 64, band 5, GATE opens LOCKED."""
    def level(on):
        return np.where(on, vdd, 0.0)
    state = np.where(t < enter, 0, 5)
    if gate is not None:
        state = np.where(t >= gate - 16e-9, 6, state)
    waves = [level(t < release), level(t < 0), level(t >= (gate or 1)),
             level(t >= (gate or 1)), level(t >= release)]
    waves += [level(np.full(t.size, bool(5 >> (2 - k) & 1))) for k in range(3)]
    waves += [level(np.full(t.size, bool(64 >> (6 - k) & 1))) for k in range(7)]
    waves += [level(state >> (3 - k) & 1) for k in range(4)]
    return waves


def test_report_reads_a_calibrate_start():
    t = np.arange(0, 3e-6, 20e-12)
    flags = logic_deck.report(t, logic_waves(t, gate=2.2e-6), 1.2, 80e-9, 5, "test")
    assert flags["release"] == pytest.approx(94e-9, abs=30e-12)
    assert flags["entered"] == pytest.approx(86e-9, abs=30e-12)
    assert flags["states"] == ["IDLE", "CALIBRATE", "LOCKED"]
    assert flags["gate"] == pytest.approx(2.2e-6, abs=30e-12) and flags["lock"] is not None
    assert flags["band"] == 5 and flags["trims"] == (64, 64) and flags["preset"] is None
    assert not flags["refrozen"]


def test_report_refuses_a_run_that_cannot_be_judged():
    t = np.arange(0, 1e-6, 20e-12)
    with pytest.raises(MeasureError):
        logic_deck.report(t, logic_waves(t, enter=2e-6), 1.2, 80e-9, 5, "test")
    with pytest.raises(MeasureError):
        logic_deck.report(t, logic_waves(t, release=2e-6), 1.2, 80e-9, 5, "test")
    with pytest.raises(MeasureError):
        # a release before the probe is the frozen start, not the logic's release
        logic_deck.report(t, logic_waves(t, release=60e-9), 1.2, 80e-9, 5, "test")
    with pytest.raises(MeasureError):
        logic_deck.report(t, logic_waves(t)[:-1], 1.2, 80e-9, 5, "test")


# ------------------------------------------------------------------------------
#  Behavioural plant in ngspice
# ------------------------------------------------------------------------------
def plant_run(tmp_path, lead, code, clear_until=9e-9):
    """Plant alone: MMD pulse every 8 ns from 1 ns, reference LEAD ahead of the DTC's
    output; returns the DTC delay, UP width, DN width, bb and wide at the end.

    The first MMD pulse passes the DTC at code 0, before the latch has taken the
    code, so the wide flag is held clear through that cycle."""
    delay = 150e-12 + 7.8e-12 * code
    ref_start = 1e-9 + delay - lead
    lines = [
        "plant check",
        logic_deck.plant_text(),
        "vmmd mmd 0 pulse(0 1.2 1n 20p 20p 0.98n 8n)",
        f"vref ref 0 pulse(0 1.2 {ref_start:.6e} 20p 20p 4n 8n)",
        f"vclr clr 0 pwl(0 1.2 {clear_until:.6e} 1.2 {clear_until + 20e-12:.6e} 0)",
        "aadc [mmd ref clr] [dmmd dref dclr] adc",
        ".model adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12",
        *[f"acode{k} dc{k} {'high' if code >> k & 1 else 'low'}" for k in range(7)],
        ".model high d_pullup",
        ".model low d_pulldown",
        "xplant dmmd dc6 dc5 dc4 dc3 dc2 dc1 dc0 dref dfb dup ddn dbb dclr dwide beh_plant",
        "adac [dfb dup ddn dbb dwide] [fb up dn bb wide] dac",
        ".model dac dac_bridge out_low=0 out_high=1.2 t_rise=5p t_fall=5p",
        ".control",
        "tran 1p 40n",
        "wrdata plant.txt v(mmd) v(fb) v(up) v(dn) v(bb) v(wide)",
        ".endc",
        ".end",
        "",
    ]
    tmp_path.mkdir(parents=True, exist_ok=True)
    common.run_ngspice("\n".join(lines), tmp_path, "plant")
    t, (mmd, fb, up, dn, bb, wide) = common.read_wrdata(tmp_path / "plant.txt", 6)
    rises = common.crossings(t, fb, 0.6)[2] - common.crossings(t, mmd, 0.6)[2]
    widths = [common.crossings(t, w, 0.6, "fall")[-1] - common.crossings(t, w, 0.6)[-1]
              for w in (up, dn)]
    return rises, widths[0], widths[1], bb[-1] > 0.6, wide[-1] > 0.6



@pytest.mark.parametrize("code", [0, 1, 64, 127])
def test_plant_dtc_delay(tmp_path, code):
    delay, _, _, _, _ = plant_run(tmp_path, 100e-12, code)
    # the bridges add about 4 ps
    assert delay == pytest.approx(150e-12 + 7.8e-12 * code + 4e-12, abs=2e-12)


def test_plant_pfd_and_flop_both_orders(tmp_path):
    up, dn, bb, wide = plant_run(tmp_path / "lead", 100e-12, 20)[1:]
    assert up == pytest.approx(400e-12, abs=10e-12) and dn == pytest.approx(300e-12, abs=10e-12)
    assert bb and not wide
    up, dn, bb, wide = plant_run(tmp_path / "lag", -100e-12, 20)[1:]
    assert dn == pytest.approx(400e-12, abs=10e-12) and up == pytest.approx(300e-12, abs=10e-12)
    assert not bb and not wide


def test_plant_wide_flag_and_clear(tmp_path):
    assert plant_run(tmp_path / "wide", 300e-12, 20)[4]
    assert not plant_run(tmp_path / "narrow", 150e-12, 20)[4]
    # the flag cannot set while clear is high, and sets after it falls
    assert plant_run(tmp_path / "held", 300e-12, 20, clear_until=50e-9)[4] == 0
    assert plant_run(tmp_path / "released", 300e-12, 20, clear_until=20e-9)[4]


def test_plant_text_needs_its_file(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_deck, "PLANT_SP", tmp_path / "missing.sp")
    with pytest.raises(MeasureError):
        logic_deck.plant_text()
