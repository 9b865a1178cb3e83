# ==============================================================================
#  test_cosim.py        modulator reference, Icarus agreement, decoding
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from meas import cosim  # noqa: E402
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
    # bb held low means the flop's clock is early, so the trim climbs one code
    # per 128 zeros once the enable has passed its synchroniser
    rows = run_icarus(tmp_path, 16384, 1600, 400, servo=True)
    trims = [int("".join(map(str, bits[9:16])), 2) for _, bits in rows]
    assert trims[0] == 40
    assert trims[-1] == 43
    assert all(b >= a for a, b in zip(trims, trims[1:]))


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
