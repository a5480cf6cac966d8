import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "theda_ctrl.sv"
CONFIG = ROOT / "signoff" / "theda.toml"

# settling rows and the figures that they must hold
SETTLING_ROWS = {
    "wake_up": "settle.wake_us",
    "wake_up_g50": "settle.wake_g50_us",
    "gain_settle": "settle.gain_settle_us",
    "gain_settle_down": "settle.gain_settle_down_us",
}
COMMON_MODES = [0.8, 1.6]

# ready-time rows, each a window about the wait, and the most that a window may reach on
# either side (a sixth of a clk period, so a count one clock off always falls outside)
READY_ROWS = {
    "ready_wake_time": "ready.ready_wake_us",
    "ready_gain_down_time": "ready.ready_down_us",
    "ready_gain_up_time": "ready.ready_up_us",
}
READY_SIDE_US = 5.0


class BindingError(Exception):
    pass


def parameter(text, name):
    matches = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*([^,\s)]+)", text)
    if len(matches) != 1:
        raise BindingError(f"parameter {name} appears {len(matches)} times in the RTL, expected once")
    if not re.fullmatch(r"[0-9][0-9_]*", matches[0]):
        raise BindingError(f"parameter {name} is '{matches[0]}', not a decimal integer")
    value = int(matches[0].replace("_", ""))
    if value <= 0:
        raise BindingError(f"parameter {name} is {value}, not positive")
    return value


def wait_us(rtl_text):
    """The controller's wait from a change of EN or G50 to ready, as the RTL counts it."""
    clock_hz = parameter(rtl_text, "CLK_HZ")
    settle_us = parameter(rtl_text, "SETTLE_US")
    cycles = (clock_hz * settle_us + 999_999) // 1_000_000
    return cycles * 1e6 / clock_hz


def settling_limits(config_text):
    config = tomllib.loads(config_text)
    rows = {row.get("name"): row for row in config.get("spec", [])}
    limits = {}
    for name, figure in SETTLING_ROWS.items():
        if name not in rows:
            raise BindingError(f"settling row {name} is missing")
        row = rows[name]
        if row.get("figure") != figure:
            raise BindingError(f"row {name} holds {row.get('figure')}, expected {figure}")
        limit = row.get("max")
        if not isinstance(limit, (int, float)) or isinstance(limit, bool):
            raise BindingError(f"row {name} has no numeric max")
        if row.get("unit") != "us":
            raise BindingError(f"row {name} is in {row.get('unit')}, expected us")
        if row.get("at") != {"cm": COMMON_MODES} or "corners" in row:
            raise BindingError(f"row {name} must run at every corner and at cm {COMMON_MODES}")
        limits[name] = float(limit)
    return limits


def number(row, key):
    value = row.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise BindingError(f"row {row.get('name')} has no numeric {key}")
    return float(value)


def ready_windows(config_text):
    config = tomllib.loads(config_text)
    rows = {row.get("name"): row for row in config.get("spec", [])}
    windows = {}
    for name, figure in READY_ROWS.items():
        if name not in rows:
            raise BindingError(f"ready row {name} is missing")
        row = rows[name]
        if row.get("figure") != figure:
            raise BindingError(f"row {name} holds {row.get('figure')}, expected {figure}")
        if row.get("unit") != "us":
            raise BindingError(f"row {name} is in {row.get('unit')}, expected us")
        if "corners" in row or "at" in row:
            raise BindingError(f"row {name} must run at every corner")
        windows[name] = (number(row, "min"), number(row, "max"))
    return windows


def check(rtl_text, config_text):
    half = wait_us(rtl_text) / 2
    for name, limit in settling_limits(config_text).items():
        if limit > half:
            raise BindingError(f"row {name} allows {limit} us, more than half the wait ({half:.4f} us)")
    return half


def check_ready(rtl_text, config_text):
    wait = wait_us(rtl_text)
    for name, (low, high) in ready_windows(config_text).items():
        if not low < wait < high:
            raise BindingError(f"row {name} window {low} to {high} us does not hold the wait ({wait:.4f} us)")
        if wait - low > READY_SIDE_US or high - wait > READY_SIDE_US:
            raise BindingError(f"row {name} window {low} to {high} us reaches more than {READY_SIDE_US} us "
                               f"from the wait ({wait:.4f} us)")
    return wait


# the project as it stands

def test_rows_bound_to_the_controller():
    check(RTL.read_text(), CONFIG.read_text())


def test_ready_rows_bound_to_the_controller():
    assert check_ready(RTL.read_text(), CONFIG.read_text()) == pytest.approx(488.28125, abs=1e-9)


# known answers

RTL_TEXT = """\
module theda_ctrl #(
  parameter int CLK_HZ = 32768,
  parameter int SETTLE_US = 214
) (
"""


def rtl_with(clock="32768", settle="214"):
    return RTL_TEXT.replace("32768", clock).replace("214", settle)


def config_with(limits, drop=None, **changes):
    text = ""
    for name, figure in SETTLING_ROWS.items():
        if name == drop:
            continue
        row = {"figure": f'"{figure}"', "max": limits, "unit": '"us"', "at": "{cm = [0.8, 1.6]}"}
        row.update(changes.get(name, {}))
        text += f'[[spec]]\nname = "{name}"\n' + "".join(f"{key} = {value}\n" for key, value in row.items())
    return text


def test_known_wait():
    # 214 us at 32.768 kHz is 7.01 cycles, so 8 cycles, 244.140625 us
    assert wait_us(rtl_with()) == pytest.approx(244.140625, abs=1e-9)
    assert wait_us(rtl_with(settle="480")) == pytest.approx(488.28125, abs=1e-9)


def test_exact_cycle_boundary():
    # 1_000_000 us at 1 Hz is exactly one cycle, one microsecond more is two
    assert wait_us(rtl_with(clock="1", settle="1_000_000")) == pytest.approx(1e6)
    assert wait_us(rtl_with(clock="1", settle="1_000_001")) == pytest.approx(2e6)


def test_no_overflow_at_a_fast_clock():
    assert wait_us(rtl_with(clock="12000000")) == pytest.approx(214.0, abs=1e-9)


def test_limit_at_half_passes():
    assert check(rtl_with(), config_with(122.0703125)) == pytest.approx(122.0703125)


@pytest.mark.parametrize("limit", [122.08, 244.1, 2000])
def test_limit_above_half_fails(limit):
    with pytest.raises(BindingError, match="more than half"):
        check(rtl_with(), config_with(122.0, **{"gain_settle_down": {"max": limit}}))


# missing or garbled input

@pytest.mark.parametrize("rtl", [
    RTL_TEXT.replace("  parameter int SETTLE_US = 214\n", ""),
    RTL_TEXT.replace("CLK_HZ", "CLOCK_HZ"),
    rtl_with(settle="2l4"),
    rtl_with(clock="32.768e3"),
    rtl_with(settle="0"),
    RTL_TEXT + "  parameter int SETTLE_US = 100\n",
    "",
])
def test_garbled_rtl_fails(rtl):
    with pytest.raises(BindingError):
        check(rtl, config_with(100.0))


@pytest.mark.parametrize("row", list(SETTLING_ROWS))
def test_missing_row_fails(row):
    with pytest.raises(BindingError, match="missing"):
        check(rtl_with(), config_with(100.0, drop=row))


@pytest.mark.parametrize("change", [
    {"max": '"100"'},
    {"figure": '"settle.wake_us_old"'},
    {"unit": '"ms"'},
    {"at": "{cm = [1.2]}"},
    {"corners": '["tt"]'},
])
def test_garbled_row_fails(change):
    with pytest.raises(BindingError):
        check(rtl_with(), config_with(100.0, **{"wake_up_g50": change}))


def test_row_without_max_fails():
    text = config_with(100.0).replace("max = 100.0\n", "", 1)
    with pytest.raises(BindingError, match="no numeric max"):
        check(rtl_with(), text)


# ready-time windows

def ready_config(low=485.28, high=491.28, drop=None, **changes):
    text = ""
    for name, figure in READY_ROWS.items():
        if name == drop:
            continue
        row = {"figure": f'"{figure}"', "min": low, "max": high, "unit": '"us"'}
        row.update(changes.get(name, {}))
        text += f'[[spec]]\nname = "{name}"\n' + "".join(f"{key} = {value}\n" for key, value in row.items())
    return text


def test_ready_window_about_the_wait_passes():
    assert check_ready(rtl_with(settle="480"), ready_config()) == pytest.approx(488.28125, abs=1e-9)


@pytest.mark.parametrize("settle", ["450", "510"])
def test_ready_window_misses_a_count_one_clock_off(settle):
    # 450 us gives 15 cycles (457.76 us), 510 us gives 17 (518.80 us)
    with pytest.raises(BindingError, match="does not hold the wait"):
        check_ready(rtl_with(settle=settle), ready_config())


@pytest.mark.parametrize("low, high", [(470.0, 491.28), (485.28, 500.0)])
def test_ready_window_too_wide_fails(low, high):
    with pytest.raises(BindingError, match="reaches more than"):
        check_ready(rtl_with(settle="480"), ready_config(**{"ready_gain_up_time": {"min": low, "max": high}}))


@pytest.mark.parametrize("row", list(READY_ROWS))
def test_missing_ready_row_fails(row):
    with pytest.raises(BindingError, match="missing"):
        check_ready(rtl_with(settle="480"), ready_config(drop=row))


@pytest.mark.parametrize("change", [
    {"figure": '"ready.ready_wake_err_pct"'},
    {"unit": '"ms"'},
    {"corners": '["tt"]'},
    {"min": '"485.28"'},
])
def test_garbled_ready_row_fails(change):
    with pytest.raises(BindingError):
        check_ready(rtl_with(settle="480"), ready_config(**{"ready_wake_time": change}))


def test_ready_row_without_min_fails():
    text = ready_config().replace("min = 485.28\n", "", 1)
    with pytest.raises(BindingError, match="no numeric min"):
        check_ready(rtl_with(settle="480"), text)
