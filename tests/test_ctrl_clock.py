import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "theda_ctrl.sv"
MESSAGE = "CLK_HZ must be 32768"

PROBE = """\
module probe;
  logic clk = 0, rst_n = 0, en_req = 0, g50_req = 0;
  logic en, g50, ready;
  theda_ctrl dut (.clk(clk), .rst_n(rst_n), .en_req(en_req), .g50_req(g50_req),
                  .en(en), .g50(g50), .ready(ready));
  initial $display("settle %0d width %0d", dut.SETTLE, dut.COUNT_WIDTH);
endmodule
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def icarus(folder, top, sources, options=()):
    image = folder / "ctrl.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, *options, "-o", str(image), *map(str, sources)]
    return subprocess.run(command, capture_output=True, text=True), image


def controller(folder, clock_hz):
    return icarus(folder, "theda_ctrl", [RTL], [f"-Ptheda_ctrl.CLK_HZ={clock_hz}"])


@pytest.mark.parametrize("clock_hz", [12_000_000, 32_000, 65_536])
def test_icarus_stops_on_another_clock(tmp_path, clock_hz):
    done, image = controller(tmp_path, clock_hz)
    assert done.returncode != 0
    assert MESSAGE in done.stdout + done.stderr
    assert not image.exists()


def test_icarus_builds_at_32768(tmp_path):
    done, image = controller(tmp_path, 32768)
    assert done.returncode == 0, done.stdout + done.stderr
    assert MESSAGE not in done.stdout + done.stderr
    assert image.exists()


def test_settle_count_at_32768(tmp_path):
    probe = tmp_path / "probe.sv"
    probe.write_text(PROBE)
    done, image = icarus(tmp_path, "probe", [RTL, probe])
    assert done.returncode == 0, done.stdout + done.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    # SETTLE_US of 480 us at 32.768 kHz is 15.7 cycles, so 16, counted in 4 bits
    assert "settle 16 width 4" in run.stdout, run.stdout + run.stderr


def yosys(clock_hz):
    script = f"read_slang -G CLK_HZ={clock_hz} {RTL} --top theda_ctrl; hierarchy -check -top theda_ctrl"
    return subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True)


def test_synthesis_frontend_stops_on_another_clock():
    done = yosys(12_000_000)
    assert done.returncode != 0
    assert MESSAGE in done.stdout + done.stderr


def test_synthesis_frontend_reads_32768():
    done = yosys(32768)
    assert done.returncode == 0, done.stdout + done.stderr
