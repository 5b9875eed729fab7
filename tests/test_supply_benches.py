import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spice  # noqa: E402

# The fake macro draws final*(1 + excess*exp(-t/tau)) after the end of the supply ramp
# and final*(1 + excess) before it. In the start-up deck it takes its own figures for the
# slow and the fast ramp. The power deck ramps over 1 us.
FAKE_MACRO = """.subckt noolin rfin out vdd vss code0 code1 code2 code3 en
.param final={final}
.param tau={tau}
Bsupply vdd vss I = final*(1 + {excess}*exp(-max(time - {end}, 0)/tau))
Rin rfin vss 50
Rout out vss 1k
Rcode0 code0 vss 1meg
Rcode1 code1 vss 1meg
Rcode2 code2 vss 1meg
Rcode3 code3 vss 1meg
Ren en vss 1meg
.ends noolin
"""


def make_tree(folder, macro):
    (folder / "circuits").mkdir()
    (folder / "benches").mkdir()
    for name in ("startup.sp", "power.sp", "mixer_load.sp", "code.sp", "enable.sp"):
        shutil.copy(ROOT / "benches" / name, folder / "benches" / name)
    if macro is not None:
        (folder / "circuits" / "noolin.sp").write_text(macro)
    return folder


def run_bench(folder, bench):
    lines = (folder / "benches" / bench).read_text().splitlines()
    deck = folder / f"run_{bench}"
    deck.write_text("\n".join([lines[0], spice.header("tt")] + lines[1:]) + "\n")
    return spice.values(spice.run(deck, folder))


def fake(final_slow=3e-3, final_fast=3e-3, tau_slow=1e-6, tau_fast=1e-6, excess=1.0):
    return FAKE_MACRO.format(final=f"{{ramp > 1u ? {final_slow} : {final_fast}}}",
                             tau=f"{{ramp > 1u ? {tau_slow} : {tau_fast}}}", excess=excess, end="ramp")


def fake_power(final, tau=1e-6, excess=0.0):
    return FAKE_MACRO.format(final=final, tau=tau, excess=excess, end="1u")


def settle(tau, excess=1.0):
    return tau * math.log(excess / 0.05) * 1e6


# START-UP
def test_startup_known_answer(tmp_path):
    values = run_bench(make_tree(tmp_path, fake(tau_slow=1e-6, tau_fast=1e-6)), "startup.sp")
    assert values["idd_slow_ma"] == pytest.approx(3.0, rel=0.01)
    assert values["idd_fast_ma"] == pytest.approx(3.0, rel=0.01)
    assert values["settle_slow_us"] == pytest.approx(settle(1e-6), abs=0.05)
    assert values["settle_fast_us"] == pytest.approx(settle(1e-6), abs=0.05)


@pytest.mark.parametrize("slow_worse", [True, False])
def test_startup_takes_the_worse_ramp(tmp_path, slow_worse):
    low, high = 1.5e-3, 4e-3
    short, long = 0.5e-6, 2e-6
    macro = fake(final_slow=low if slow_worse else high, final_fast=high if slow_worse else low,
                 tau_slow=long if slow_worse else short, tau_fast=short if slow_worse else long)
    values = run_bench(make_tree(tmp_path, macro), "startup.sp")
    assert values["idd_ma"] == pytest.approx(1.5, rel=0.01)
    assert values["settle_us"] == pytest.approx(settle(long), abs=0.05)


def test_startup_current_already_settled(tmp_path):
    values = run_bench(make_tree(tmp_path, fake(excess=0.0)), "startup.sp")
    assert values["settle_us"] == 0.0
    assert values["idd_ma"] == pytest.approx(3.0, rel=0.01)


def test_startup_slow_drift_reads_long(tmp_path):
    values = run_bench(make_tree(tmp_path, fake(tau_slow=8e-6, tau_fast=8e-6)), "startup.sp")
    assert values["settle_us"] > 10


def test_startup_without_macro_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, None), "startup.sp")


def test_startup_with_garbled_macro_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, fake().replace("Bsupply vdd vss I =", "Bsupply vdd vss I")),
                  "startup.sp")


# POWER
def test_power_known_answer(tmp_path):
    values = run_bench(make_tree(tmp_path, fake_power(5e-3)), "power.sp")
    assert values["idd_ma"] == pytest.approx(5.0, rel=0.005)
    assert values["power_mw"] == pytest.approx(6.0, rel=0.005)


def test_power_reads_idle_current_after_start(tmp_path):
    values = run_bench(make_tree(tmp_path, fake_power(2e-3, tau=1e-6, excess=3.0)), "power.sp")
    assert values["power_mw"] == pytest.approx(2.4, rel=0.005)


def test_power_without_macro_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(make_tree(tmp_path, None), "power.sp")
