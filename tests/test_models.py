from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from diavern import model_fit, modelsim

ROOT = Path(__file__).resolve().parents[1]

TEMPS = (-40.0, 27.0, 125.0)
VOLTS = (0.12, 0.36, 0.6, 0.84, 1.08)
BANDS = (0, 8, 16, 24, 31)
R, C1, C2, GATE = 19.5e3, 8e-12, 0.55e-12, 5e3


def law(code, v, temp):
    return (3.52e9 - 2e7 * code) * (1 + (0.03 + 0.001 * code) * (v - 0.6)) * (1 - 3e-5 * (temp - 27))


def synthetic():
    """A made-up loop with a known answer: equal pump currents, equal delays, no leakage."""
    values = {"reference_hz": 100e6, "vdd": 1.2, "bias_settle_ns": 200.0}
    for j, temp in enumerate(TEMPS):
        values[f"temp_{j}"] = temp
        values[f"bias_vpre_t{j}"] = 0.6
        values[f"wincmp_hi_rise_t{j}"] = 0.91
        values[f"wincmp_hi_fall_t{j}"] = 0.89
        values[f"wincmp_lo_fall_t{j}"] = 0.29
        values[f"wincmp_lo_rise_t{j}"] = 0.31
    for name in ("edgebuf_ref_rise_ps", "edgebuf_ref_fall_ps", "edgebuf_fb_rise_ps", "edgebuf_fb_fall_ps"):
        values[name] = 80.0
    values.update(pfd_up_ps=200.0, pfd_dn_ps=200.0, pfd_up_reset_ps=180.0, pfd_dn_reset_ps=180.0)
    levels = np.linspace(0, 1.2, 16)
    values["pump_points"] = 16
    for i, v in enumerate(levels):
        values[f"pump_level_{i}"] = v
        for j in range(3):
            values[f"pump_up_t{j}_{i}"] = 500e-6
            values[f"pump_dn_t{j}_{i}"] = 500e-6
            values[f"pump_idle_t{j}_{i}"] = 0.0
    values.update(pump_switched_up_f=0.0, pump_switched_dn_f=0.0)
    values.update(filter_r_ohm=R, filter_c1_f=C1, filter_c2_f=C2, filter_gate_ohm=GATE,
                  filter_busy_current_a=20e-6, filter_busy_pace_ps=100.0, filter_idle_pace_ps=20000.0)
    values.update(vco_levels=len(VOLTS), vco_bands=len(BANDS), vco_sweep_level=0.6, vco_sweep_temp=1,
                  vco_start_share=0.9, divider_ratio=32, divider_delay_ps=40.0)
    for i, v in enumerate(VOLTS):
        values[f"vco_level_{i}"] = v
    for k, code in enumerate(BANDS):
        values[f"vco_band_{k}"] = code
        for j, temp in enumerate(TEMPS):
            for i, v in enumerate(VOLTS):
                values[f"vco_curve_t{j}_b{k}_l{i}"] = law(code, v, temp)
    for code in range(32):
        values[f"vco_sweep_{code}"] = law(code, 0.6, 27.0)
    return values


def monitor_params(path):
    """The monitor model's names, every cell and comparator alike, for a run that leaves it idle."""
    cells = [f"o{i}" for i in range(1, 6)] + [f"c{i}" for i in range(1, 9)]
    cells += [f"f{j}_{k}" for j in range(1, 9) for k in range(1, 5)]
    lines = ["# made up for the loop model's tests"]
    for cell in cells:
        lines += [f"{cell}_ref 2e-11", f"{cell}_sig 2e-11", f"{cell}_ref_load 3e-12", f"{cell}_sig_load 3e-12",
                  f"{cell}_ref_after 0", f"{cell}_sig_after 0"]
        lines += [f"{cell}_trim{b} {0.2e-12 * 2 ** b:g}" for b in range(4)]
    for k in range(1, 17):
        lines += [f"k{k}_code{c} {(c - 4) * 1e-12:g}" for c in range(8)] + [f"k{k}_delay 5e-10"]
    lines += ["inbuf_ref 5e-11", "inbuf_sig 5e-11", "inbuf_cal_ref 6e-11", "inbuf_cal_sig 6e-11"]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, top, plusargs, values=None):
    params = tmp_path / "loop.txt"
    model_fit.write_params(params, values or synthetic(), "made up for the loop model's tests")
    monitor = tmp_path / "monitor.txt"
    monitor_params(monitor)
    bench = ROOT / "tests" / "cases" / f"{top}.sv" if top != "step" else None
    command = modelsim.build(ROOT, top, tmp_path, "icarus", logic=False, bench=bench)
    return modelsim.run(command, dict(plusargs, loop_params=params, monitor_params=monitor), tmp_path, top)


def network(v0, current, seconds, gate=False, vpre=0.6, c2=C2):
    """The filter's two node voltages after seconds from (v0, v0), by the matrix exponential."""
    g = 1 / GATE if gate else 0.0
    a = np.array([[-(1 / R + g) / c2, 1 / (R * c2)], [1 / (R * C1), -1 / (R * C1)]])
    b = np.array([(current + g * vpre) / c2, 0.0])
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = a
    augmented[:2, 2] = b
    state = expm(augmented * seconds) @ np.array([v0[0], v0[1], 1.0])
    return state[:2]


def test_filter_model_follows_the_network(tmp_path):
    text = run(tmp_path, "filter_step", {})
    rows = np.array([[float(x) for x in row] for row in modelsim.records(text, "v")])
    assert rows.shape == (40, 2)
    after_pulse = network((0.0, 0.0), 500e-6, 200e-12)
    for t_ps, v in rows[:20]:
        assert v == pytest.approx(network(after_pulse, 0.0, (t_ps - 1200) * 1e-12)[0], abs=1e-6)
    gate_on = network(after_pulse, 0.0, 20e-9)
    for t_ps, v in rows[20:]:
        assert v == pytest.approx(network(gate_on, 0.0, (t_ps - 21200) * 1e-12, gate=True)[0], abs=1e-6)
    # the pulse's charge lands on C2 first: 100 fC on 0.55 pF, then shared with C1
    assert rows[0, 1] > rows[19, 1] > 100e-15 / (C1 + C2) * 0.99


def test_filter_model_keeps_no_charge_of_the_switched_load(tmp_path):
    load = 300e-15
    rows = np.array([[float(x) for x in row]
                     for row in modelsim.records(run(tmp_path, "filter_step", {"load_f": load}), "v")])
    after_pulse = network((0.0, 0.0), 500e-6, 200e-12, c2=C2 + load)
    for t_ps, v in rows[:20]:
        assert v == pytest.approx(network(after_pulse, 0.0, (t_ps - 1200) * 1e-12)[0], abs=1e-6)
    # the load takes its share of the pulse and leaves with it: C1 ends lower by about that share
    plain = network((0.0, 0.0), 500e-6, 200e-12)
    settled = network(after_pulse, 0.0, 20e-9)[1]
    assert settled == pytest.approx(network(plain, 0.0, 20e-9)[1] * C2 / (C2 + load), rel=0.02)


@pytest.mark.parametrize("code, temp", [(16, 27.0), (13, 80.0), (31, -40.0)])
def test_oscillator_model_runs_at_its_law(tmp_path, code, temp):
    text = run(tmp_path, "oscillator_period", {"code": code, "temp_c": temp})
    edges = np.array([float(row[0]) for row in modelsim.records(text, "fb")]) * 1e-12
    vctrl = float(modelsim.records(text, "fb")[-1][1])
    assert vctrl == pytest.approx(0.6, abs=1e-6)
    oscillator = model_fit.Oscillator(TEMPS, VOLTS, BANDS,
                                      np.array([[[law(b, v, t) for v in VOLTS] for b in BANDS] for t in TEMPS]),
                                      [law(c, 0.6, 27.0) for c in range(32)], 0.6, 1)
    expected = 32 / oscillator.frequency(code, 0.6, temp)
    assert np.diff(edges) == pytest.approx([expected, expected], rel=1e-7)
    # a code off the measured bands runs within a part in 10^4 of the law
    assert np.diff(edges)[0] == pytest.approx(32 / law(code, 0.6, temp), rel=1e-4)


def step_errors(text):
    reference, feedback = modelsim.edges(text)
    errors = []
    for edge in reference:
        errors.append(feedback[np.argmin(np.abs(feedback - edge))] - edge)
    return np.array(errors)


def test_step_model_starts_from_its_release_state_and_settles(tmp_path):
    text = run(tmp_path, "step", {"band": 16, "release_ps": 1.5e6, "error_ps": 200, "stop_ps": 3.5e6,
                                  "temp_c": 27, "vctrl_start": 0.6})
    errors = step_errors(text)
    assert errors[0] == pytest.approx(200e-12, abs=0.05e-12)
    # a late feedback edge speeds the oscillator up, so the error falls at once
    assert errors[1] < errors[0] - 20e-12
    assert abs(errors[-1]) < 2e-12
    late = step_errors(run(tmp_path, "step", {"band": 16, "release_ps": 1.5e6, "error_ps": -150,
                                              "stop_ps": 3.5e6, "temp_c": 27, "vctrl_start": 0.6}))
    assert late[0] == pytest.approx(-150e-12, abs=0.05e-12)
    assert late[1] > late[0] + 15e-12


def test_model_stops_on_a_missing_parameter(tmp_path):
    values = synthetic()
    del values["filter_c1_f"]
    with pytest.raises(modelsim.ModelError):
        run(tmp_path, "filter_step", {}, values)
