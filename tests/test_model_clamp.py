import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# The model with its own defaults: gain 10, driven far past full scale each way at one supply, and
# then the supply stepped just outside and just inside the proof range.
BENCH = """
`timescale 1ns / 1ps
module clamp_tb;
  real inp = 1.2, inn = 1.2, ref_v = 1.5, vdd, vss = 0.0, out;
  logic en = 1'b1, g50 = 1'b0;
  real supply, high, low;
  theda #(.CURVES("@CURVES@")) amplifier (.INP(inp), .INN(inn), .REF(ref_v), .VDD(vdd), .VSS(vss),
                                          .EN(en), .G50(g50), .OUT(out));
  initial begin
    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "no +vdd");
    vdd = supply;
    inp = 1.4;
    inn = 1.0;
    #2000000;
    high = out;
    inp = 1.0;
    inn = 1.4;
    #2000000;
    low = out;
    $display("clamp %.6f %.6f", high, low);
    vdd = supply + @STEP@;
    #10000;
    $display("stepped");
    $finish;
  end
endmodule
"""


def run(tmp_path, vdd, step):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    bench = tmp_path / f"clamp_{vdd}_{step}.sv"
    bench.write_text(BENCH.replace("@CURVES@", str(ROOT / "model" / "theda_curves_tt.txt")).replace("@STEP@", str(step)))
    binary = tmp_path / f"clamp_{vdd}_{step}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "clamp_tb", "-o", str(binary),
                            str(ROOT / "model" / "theda.sv"), str(bench)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run(["vvp", "-n", str(binary), f"+vdd={vdd}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "stepped" in result.stdout, result.stdout + result.stderr
    match = re.search(r"clamp (\S+) (\S+)", result.stdout)
    assert match, result.stdout
    return float(match.group(1)), float(match.group(2)), result.stdout + result.stderr


def model_default(name):
    text = (ROOT / "model" / "theda.sv").read_text()
    return float(re.search(rf"parameter real {name} = (\S+?),?\n", text).group(1))


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_high_clamp_follows_vdd(tmp_path, vdd):
    high, low, _ = run(tmp_path, vdd, 0.0)
    headroom = model_default("VDD_NOM") - model_default("OUT_HIGH")
    assert high == pytest.approx(vdd - headroom, abs=1e-6)
    assert low == pytest.approx(model_default("OUT_LOW"), abs=1e-6)


@pytest.mark.parametrize("vdd, step, warned", [(3.0, 0.0, False), (3.6, 0.0, False),
                                               (3.0, -0.01, True), (3.6, 0.01, True)])
def test_supply_warning_matches_its_range(tmp_path, vdd, step, warned):
    _, _, output = run(tmp_path, vdd, step)
    assert ("outside 3.0 to 3.6 V" in output) == warned
