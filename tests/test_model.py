import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "rm_model.sv"
sys.path.insert(0, str(ROOT / "model"))
import integration  # noqa: E402

# Table 2 of the paper, sigma1 = 30 mV and sigma = 5 mV: t (mV), alpha, e
TABLE_2 = [(10.0, 0.7422, 8.7e-3), (20.0, 0.5108, 2.39e-4)]

RUN_ARGUMENTS = {
    "cells": 200_000, "seed": 7, "sigma_cell_mv": 30.0, "noise_mv": 5.0, "t_mv": 20.0,
    "offset_mv": 0.0, "offset_cold_mv": 0.0, "offset_hot_mv": 0.0,
    "shift_cold_mv": 0.0, "shift_hot_mv": 0.0,
}


def matches_table(alpha_and_error):
    for t, alpha, error in TABLE_2:
        got_alpha, got_error = alpha_and_error(t)
        if abs(got_alpha / alpha - 1.0) > 1e-3 or abs(got_error / error - 1.0) > 0.03:
            return False
    return True


# integration against Table 2
def test_integration_reproduces_table_2():
    assert matches_table(lambda t: integration.integrate(t, 30.0, 5.0))


# slips that the comparison must catch
def n_read_sign_slip(x, t, sigma, **read_args):
    phi2, _, phi4 = integration.read_probabilities(x, t, sigma, **read_args)
    return phi2, integration.normal_cdf((t - x) / sigma), phi4


def later_sigma_doubled(x, t, sigma, **read_args):
    return integration.read_probabilities(x, t, sigma, later_sigma=2.0 * sigma, **read_args)


def marked_fraction_not_divided(t):
    alpha, error = integration.integrate(t, 30.0, 5.0)
    return alpha, error * alpha


def test_sign_slip_is_caught():
    assert not matches_table(lambda t: integration.integrate(t, 30.0, 5.0, probabilities=n_read_sign_slip))


def test_doubled_sigma_is_caught():
    assert not matches_table(lambda t: integration.integrate(t, 30.0, 5.0, probabilities=later_sigma_doubled))


def test_missing_division_is_caught():
    assert not matches_table(marked_fraction_not_divided)


# statistics top
@pytest.fixture(scope="module")
def run_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "rm_model_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "rm_model_run", "-o", str(image), str(SOURCE)],
                   check=True, capture_output=True, text=True)
    return image


def run_model(image, arguments):
    command = ["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in arguments.items()]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def counts(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = int(value)
    return found


@pytest.mark.parametrize("missing", ["cells", "t_mv", "shift_hot_mv"])
def test_missing_plusarg_is_fatal(run_image, missing):
    arguments = {key: value for key, value in RUN_ARGUMENTS.items() if key != missing}
    result = run_model(run_image, arguments)
    assert result.returncode != 0
    assert f"missing plusarg +{missing}=" in result.stdout + result.stderr
    assert "marked =" not in result.stdout


def test_unreadable_plusarg_is_fatal(run_image):
    result = run_model(run_image, dict(RUN_ARGUMENTS, noise_mv="5mV"))
    assert result.returncode != 0


@pytest.mark.parametrize("changes", [
    {},
    {"noise_mv": 2.0, "t_mv": 10.0, "offset_mv": 0.5, "offset_cold_mv": 1.5, "offset_hot_mv": -1.0,
     "shift_cold_mv": 3.0, "shift_hot_mv": 4.0, "seed": 8},
])
def test_run_agrees_with_integration(run_image, changes):
    arguments = dict(RUN_ARGUMENTS, **changes)
    result = run_model(run_image, arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    found = counts(result.stdout)
    cells = arguments["cells"]
    assert found["cells"] == cells

    noise = arguments["noise_mv"]
    marked = found["marked"]
    for side in ("cold", "hot"):
        alpha, error = integration.integrate(
            arguments["t_mv"], arguments["sigma_cell_mv"], noise,
            later_sigma=math.hypot(noise, arguments[f"shift_{side}_mv"]),
            offset=arguments["offset_mv"], later_offset=arguments[f"offset_{side}_mv"])
        # four standard deviations of each count
        assert abs(marked - cells * alpha) < 4.0 * math.sqrt(cells * alpha * (1.0 - alpha))
        expected = marked * error
        assert abs(found[f"errors_{side}"] - expected) < 4.0 * math.sqrt(expected) + 1.0


# column stand-in
COLUMN_BENCH = """
`timescale 1ns/1ps
module column_bench;
  logic [15:0] wl_en = 16'h0000;
  logic csel_n = 1'b1, pre_n = 1'b0, sae = 1'b0, p_th = 1'b0, n_th = 1'b0, range = 1'b1;
  wire dout;

  rm_column_model #(.SEED(5)) column (.*);

  task automatic read(input logic [15:0] rows, input logic p, input logic n);
    wl_en = rows; p_th = p; n_th = n; csel_n = 1'b0;
    #5 pre_n = 1'b1;
    #10 sae = 1'b1;
    #4 $display("dout = %b", dout);
    #1 pre_n = 1'b0; sae = 1'b0;
    #1 $display("cleared = %b", dout);
  endtask

  initial begin
    #1;
    column.x_mv[3] = 15.0;
    column.x_mv[4] = -15.0;
    read(16'h0008, 1'b0, 1'b1);
    read(16'h0008, 1'b1, 1'b0);
    range = 1'b0;
    read(16'h0008, 1'b1, 1'b0);
    read(16'h0010, 1'b0, 1'b1);
    read(16'h0018, 1'b1, 1'b0);
    $display("reads = %0d", column.reads);
    $finish(0);
  end
endmodule
"""


def test_column_reads_and_two_rows(tmp_path):
    bench = tmp_path / "column_bench.sv"
    bench.write_text(COLUMN_BENCH)
    image = tmp_path / "column_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "column_bench", "-o", str(image), str(SOURCE), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    douts = [line.split(" = ")[1] for line in lines if line.startswith("dout")]
    cleared = [line.split(" = ")[1] for line in lines if line.startswith("cleared")]
    # 15 mV against an n read, a 20 mV p read and a 10 mV p read, then -15 mV against
    # a 10 mV n read, then two rows at once
    assert douts == ["1", "0", "1", "0", "x"]
    assert cleared == ["0"] * 5
    assert "reads = 4" in lines
