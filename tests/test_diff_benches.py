import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spice  # noqa: E402

VDD = spice.corners()["tt"]["vdd"]
BENCHES = ("diff_startup.sp", "diff_cycle.sp", "diff_power.sp", "mixer_load_diff.sp", "code.sp",
           "enable.sp", "gain.sp", "diff_codes.sp")

# Codes whose bits read in reverse give each other, so that a swapped bit order swaps the modes.
CODE_HIGH = 12
CODE_LOW = 3

PORTS = """Rin_p rfin_p vss 50
Rin_n rfin_n vss 50
Rout_p out_p vss 1k
Rout_n out_n vss 1k
Rcode0 code0 vss 1meg
Rcode1 code1 vss 1meg
Rcode2 code2 vss 1meg
Rcode3 code3 vss 1meg
Rgain gain vss 1meg
Ren en vss 1meg
Bcode code vss V = (v(code0) > {vdd/2}) + 2*(v(code1) > {vdd/2})
+ + 4*(v(code2) > {vdd/2}) + 8*(v(code3) > {vdd/2})
Bhigh high vss V = v(gain) > {vdd/2}
"""

# START-UP MACRO
# The supply current is final*(1 + excess*exp(-t/tau)) after the end of the supply ramp and
# final*(1 + excess) before it, with the slow and the fast ramp's own figures. It halves unless
# the pins hold high gain at the high mode's code.
STARTUP_MACRO = """.subckt noolin_diff rfin_p rfin_n out_p out_n vdd vss code0 code1 code2 code3 gain en
.param final={{ramp > 1u ? {final_slow} : {final_fast}}}
.param tau={{ramp > 1u ? {tau_slow} : {tau_fast}}}
{ports}Bpins pins vss V = v(high)*(abs(v(code) - {code}) < 0.5) > 0.5 ? 1 : 0.5
Bsupply vdd vss I = final*(1 + {excess}*exp(-max(time - ramp, 0)/tau))*v(pins)
.ends noolin_diff
"""

# POWER MACRO
# Each mode draws its own current, scaled by 1 + code/16, with an excess that decays after
# the 1 us supply ramp.
POWER_MACRO = """.subckt noolin_diff rfin_p rfin_n out_p out_n vdd vss code0 code1 code2 code3 gain en
{ports}Bsupply vdd vss I = (v(high) > 0.5 ? {high} : {low})*(1 + v(code)/16)
+ *(1 + {excess}*exp(-max(time - 1u, 0)/{tau}))
.ends noolin_diff
"""

# CYCLE MACRO
# The output copies the differential input with gain (low + (high - low)*mode)*(1 + code/100)
# times awake. mode follows the gain pin with tau_up or tau_down, and awake follows en with
# tau_wake or tau_sleep. The gain is cold times its value until 1.1 us, so that the function
# window reads apart from the settled high window. The supply draws off + (on - off)*awake.
CYCLE_MACRO = """.subckt noolin_diff rfin_p rfin_n out_p out_n vdd vss code0 code1 code2 code3 gain en
Rin_p rfin_p vss 50
Rin_n rfin_n vss 50
Bmode_target mode_target vss V = v(gain)/{{vdd}}
Cmode mode vss 1n
Bmode vss mode I = 1n*(v(mode_target) - v(mode))/(v(mode_target) > v(mode) ? {tau_up} : {tau_down})
Bawake_target awake_target vss V = v(en)/{{vdd}}
Cawake awake vss 1n
Bawake vss awake I = 1n*(v(awake_target) - v(awake))/(v(awake_target) > v(awake) ? {tau_wake} : {tau_sleep})
Bcode code vss V = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3))/{{vdd}}
Bgain gain_now vss V = ({low} + ({high} - {low})*v(mode))*(1 + v(code)/100)*v(awake)
+ *(time < 1.1u ? {cold} : 1)
Bout_p out_p vss V = 0.5*v(gain_now)*(v(rfin_p) - v(rfin_n))
Bout_n out_n vss V = -0.5*v(gain_now)*(v(rfin_p) - v(rfin_n))
Bsupply vdd vss I = {off} + ({on} - {off})*v(awake)
.ends noolin_diff
"""

# CYCLE TIMING, as in the deck
PERIOD = 1 / 7.25e9
WINDOW = 40 * PERIOD
LOW_EDGE = 1.2e-6
HIGH_EDGE = 2.4e-6
WAKE_EDGE = 4.6e-6
# A pin's 100 ps ramp delays a first-order response by half of it.
LAG = 50e-12
WAKE_DELAYS = [0, 25e-9, 50e-9, 75e-9, 100e-9, 125e-9, 150e-9, 200e-9, 250e-9, 300e-9, 400e-9, 500e-9,
               700e-9, 1e-6]


def make_tree(folder, macro, code_high=CODE_HIGH, code_low=CODE_LOW):
    (folder / "circuits").mkdir()
    (folder / "benches").mkdir()
    for name in BENCHES:
        shutil.copy(ROOT / "benches" / name, folder / "benches" / name)
    codes = (folder / "benches" / "diff_codes.sp").read_text()
    for name, value in (("code_high", code_high), ("code_low", code_low)):
        codes, count = re.subn(rf"^\.param {name}=\d+$", f".param {name}={value}", codes, flags=re.M)
        assert count == 1, name
    (folder / "benches" / "diff_codes.sp").write_text(codes)
    if macro is not None:
        (folder / "circuits" / "noolin_diff.sp").write_text(macro)
    return folder


def run_bench(folder, bench, edit=None):
    lines = (folder / "benches" / bench).read_text().splitlines()
    text = "\n".join([lines[0], spice.header("tt")] + lines[1:]) + "\n"
    if edit is not None:
        old, new = edit
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    deck = folder / f"run_{bench}"
    deck.write_text(text)
    return spice.values(spice.run(deck, folder))


def startup_macro(final_slow=3e-3, final_fast=3e-3, tau_slow=1e-6, tau_fast=1e-6, excess=1.0,
                  code=CODE_HIGH):
    return STARTUP_MACRO.format(final_slow=final_slow, final_fast=final_fast, tau_slow=tau_slow,
                                tau_fast=tau_fast, excess=excess, code=code, ports=PORTS)


def power_macro(high=4e-3, low=2e-3, excess=3.0, tau=1e-6):
    return POWER_MACRO.format(high=high, low=low, excess=excess, tau=tau, ports=PORTS)


def cycle_macro(high=6.0, low=1.5, tau_up=10e-9, tau_down=40e-9, tau_wake=50e-9, cold=0.8, off=3e-6,
                on=10e-3):
    return CYCLE_MACRO.format(high=high, low=low, tau_up=tau_up, tau_down=tau_down, tau_wake=tau_wake,
                              tau_sleep=20e-9, cold=cold, off=off, on=on)


def settle_us(tau, excess=1.0):
    return tau * math.log(excess / 0.05) * 1e6


def current_ma(final, tau, excess=1.0):
    """The deck reads the current 10 us after the end of each ramp."""
    return final * (1 + excess * math.exp(-10e-6 / tau)) * 1e3


def decay_mean(start, edge, tau):
    """Mean of exp(-(t - edge)/tau) over the window that opens at start, after edge."""
    return tau / WINDOW * (math.exp(-(start - edge) / tau) - math.exp(-(start + WINDOW - edge) / tau))


def rise_mean(start, edge, tau):
    """Mean of 1 - exp(-(t - edge)/tau) from edge on, and of zero before it."""
    if start >= edge:
        return 1 - decay_mean(start, edge, tau)
    length = start + WINDOW - edge
    return (length - tau * (1 - math.exp(-length / tau))) / WINDOW


def cycle_expected(high, low, tau_up, tau_down, tau_wake, cold, code_high=CODE_HIGH, code_low=CODE_LOW):
    gain_high = high * (1 + code_high / 100)
    gain_low = low * (1 + code_low / 100)
    low_switch = (low + (high - low) * decay_mean(LOW_EDGE + 100e-9, LOW_EDGE + LAG, tau_down)) / low
    high_switch = (high - (high - low) * decay_mean(HIGH_EDGE + 100e-9, HIGH_EDGE + LAG, tau_up)) / high
    errors = [abs(20 * math.log10(rise_mean(WAKE_EDGE + delay, WAKE_EDGE + LAG, tau_wake)))
              for delay in WAKE_DELAYS]
    # the deck's crossing between window centres
    wake, error_before, centre_before = 0.0, 0.0, 0.0
    for delay, error in zip(WAKE_DELAYS, errors):
        centre = delay + WINDOW / 2
        if error > 1:
            wake = delay + WINDOW
        elif error_before > 1:
            wake = centre_before + (centre - centre_before) * (error_before - 1) / (error_before - error)
        error_before, centre_before = error, centre
    return {
        "function_gain_db": 20 * math.log10(cold * gain_high),
        "gain_high_db": 20 * math.log10(gain_high),
        "gain_low_db": 20 * math.log10(gain_low),
        "step_db": 20 * math.log10(gain_high / gain_low),
        "error_low_db": abs(20 * math.log10(low_switch)),
        "error_high_db": abs(20 * math.log10(high_switch)),
        "wake_us": wake * 1e6,
        "crossing_us": tau_wake * math.log(1 / (1 - 10 ** (-1 / 20))) * 1e6,
    }


# EVERY DECK
# Each deck with its fake macro and one of the fake's source lines, which loses its "=" when garbled
DECKS = {"diff_startup.sp": (startup_macro, "Bsupply vdd vss I ="),
         "diff_power.sp": (power_macro, "Bsupply vdd vss I ="),
         "diff_cycle.sp": (cycle_macro, "Bout_p out_p vss V =")}


@pytest.mark.parametrize("bench", list(DECKS))
def test_missing_macro_fails(tmp_path, bench):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, None), bench)


@pytest.mark.parametrize("bench", list(DECKS))
def test_garbled_macro_fails(tmp_path, bench):
    macro, line = DECKS[bench]
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, macro().replace(line, line[:-2])), bench)


# START-UP
def test_startup_known_answer(tmp_path):
    values = run_bench(make_tree(tmp_path, startup_macro()), "diff_startup.sp")
    for ramp in ("slow", "fast"):
        assert values[f"idd_{ramp}_ma"] == pytest.approx(current_ma(3e-3, 1e-6), rel=0.002), ramp
        assert values[f"settle_{ramp}_us"] == pytest.approx(settle_us(1e-6), abs=0.03), ramp
    assert values["idd_ma"] == pytest.approx(3.0, rel=0.002)
    assert values["settle_us"] == pytest.approx(settle_us(1e-6), abs=0.03)


# The lower current and the longer settling come from different ramps, in both orders.
@pytest.mark.parametrize("low_ramp", ["slow", "fast"])
def test_startup_takes_the_worse_of_each(tmp_path, low_ramp):
    low, high = 1.5e-3, 4e-3
    short, long = 0.5e-6, 2e-6
    slow_low = low_ramp == "slow"
    macro = startup_macro(final_slow=low if slow_low else high, final_fast=high if slow_low else low,
                          tau_slow=short if slow_low else long, tau_fast=long if slow_low else short)
    values = run_bench(make_tree(tmp_path, macro), "diff_startup.sp")
    assert values["idd_ma"] == pytest.approx(current_ma(low, short), rel=0.002)
    assert values["settle_us"] == pytest.approx(settle_us(long), abs=0.03)


def test_startup_current_already_settled(tmp_path):
    values = run_bench(make_tree(tmp_path, startup_macro(excess=0.0)), "diff_startup.sp")
    assert values["settle_us"] == 0.0
    assert values["idd_ma"] == pytest.approx(3.0, rel=0.002)


@pytest.mark.parametrize("ramp", ["slow", "fast"])
def test_startup_zero_current_fails(tmp_path, ramp):
    macro = startup_macro(**{f"final_{ramp}": 0})
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, macro), "diff_startup.sp")


@pytest.mark.parametrize("cut", [("tran 10n 40u 0 20n", "tran 10n 25u 0 20n"),
                                 ("tran 1n 20.01u 0 20n", "tran 1n 15u 0 20n")], ids=["slow", "fast"])
def test_startup_run_cut_short_fails(tmp_path, cut):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, startup_macro()), "diff_startup.sp", edit=cut)


# ngspice's avg clips its window to the end of the run without a word.
@pytest.mark.parametrize("cut", [("tran 10n 40u 0 20n", "tran 10n 39u 0 20n"),
                                 ("tran 1n 20.01u 0 20n", "tran 1n 19.5u 0 20n")], ids=["slow", "fast"])
def test_startup_run_ending_in_final_window_fails(tmp_path, cut):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, startup_macro()), "diff_startup.sp", edit=cut)


# POWER
def test_power_known_answer(tmp_path):
    values = run_bench(make_tree(tmp_path, power_macro(high=4e-3, low=2e-3)), "diff_power.sp")
    high = 4.0 * (1 + CODE_HIGH / 16)
    low = 2.0 * (1 + CODE_LOW / 16)
    assert values["idd_high_ma"] == pytest.approx(high, rel=0.002)
    assert values["idd_low_ma"] == pytest.approx(low, rel=0.002)
    assert values["power_high_mw"] == pytest.approx(high * VDD, rel=0.002)
    assert values["power_low_mw"] == pytest.approx(low * VDD, rel=0.002)


@pytest.mark.parametrize("mode", ["high", "low"])
def test_power_zero_current_fails(tmp_path, mode):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, power_macro(**{mode: 0})), "diff_power.sp")


def test_power_run_cut_short_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, power_macro()), "diff_power.sp",
                  edit=("tran 10n 20u 0 50n", "tran 10n 12u 0 50n"))


def test_power_run_ending_in_window_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, power_macro()), "diff_power.sp",
                  edit=("tran 10n 20u 0 50n", "tran 10n 18u 0 50n"))


# CYCLE
# The low switch settles slower in one case and the high switch in the other. The modes' codes
# and the off current change with them.
CYCLES = {
    "low_slower": dict(code_high=12, code_low=3, tau_up=10e-9, tau_down=40e-9, tau_wake=50e-9, cold=0.8,
                       off=3e-6),
    "high_slower": dict(code_high=3, code_low=12, tau_up=40e-9, tau_down=10e-9, tau_wake=150e-9, cold=1.25,
                        off=7e-6),
}


@pytest.mark.parametrize("name", list(CYCLES))
def test_cycle_known_answer(tmp_path, name):
    case = dict(CYCLES[name])
    code_high, code_low, off = case.pop("code_high"), case.pop("code_low"), case.pop("off")
    macro = cycle_macro(off=off, **case)
    values = run_bench(make_tree(tmp_path, macro, code_high=code_high, code_low=code_low), "diff_cycle.sp")
    expected = cycle_expected(6.0, 1.5, code_high=code_high, code_low=code_low, **case)
    for key in ("function_gain_db", "gain_high_db", "gain_low_db", "step_db"):
        assert values[key] == pytest.approx(expected[key], abs=0.005), key
    for key in ("error_low_db", "error_high_db"):
        assert values[key] == pytest.approx(expected[key], abs=0.01), key
    worst = max(expected["error_low_db"], expected["error_high_db"])
    assert values["gain_switch_error_db"] == pytest.approx(worst, abs=0.01)
    assert values["off_current_ua"] == pytest.approx(off * 1e6, rel=0.002)
    assert values["wake_us"] == pytest.approx(expected["wake_us"], abs=0.001)
    # the centres' interpolation reads a few percent after the gain's own crossing
    assert values["wake_us"] == pytest.approx(expected["crossing_us"], rel=0.05)


# A gain still outside 1 dB in the last wake window reads that window's end.
def test_cycle_wake_never_settles_reads_last_window(tmp_path):
    values = run_bench(make_tree(tmp_path, cycle_macro(tau_wake=2e-6)), "diff_cycle.sp")
    assert values["wake_us"] == pytest.approx((WAKE_DELAYS[-1] + WINDOW) * 1e6, abs=1e-4)


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="the cycle deck prints an off current of 0 uA from a macro that draws no "
                          "supply current awake or off, since it checks only that the measure ran")
def test_cycle_zero_current_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, cycle_macro(off=0, on=0)), "diff_cycle.sp")


def test_cycle_run_cut_short_fails(tmp_path):
    cut = (".param run_end={start_wake_14 + window_length + 20p}",
           ".param run_end={start_wake_14 + window_length/2}")
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, cycle_macro()), "diff_cycle.sp", edit=cut)


def test_cycle_window_without_tone_fails(tmp_path):
    untoned = ("Xlow_switch burst tone_window", "*Xlow_switch burst tone_window")
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, cycle_macro()), "diff_cycle.sp", edit=untoned)
