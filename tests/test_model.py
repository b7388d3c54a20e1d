import subprocess
from pathlib import Path

import numpy as np
import pytest

from tamebeam import measure, model

OSDI = Path(__file__).resolve().parent.parent / "build" / "model" / "tamebeam_channel.osdi"
CURRENTS = np.array([15.6e-6, 144.6e-6, 273.6e-6, 1047.6e-6, 2015e-6])


def test_stage_fit_known_answer():
    frequencies = np.array([24.0e9, 24.125e9, 24.25e9])
    response = model.stage_response(frequencies, 0.95, -0.27, 4e-12)
    re, im, tau = model.fit_stage(frequencies, response)
    assert re == pytest.approx(0.95, rel=1e-6)
    assert im == pytest.approx(-0.27, rel=1e-6)
    assert tau == pytest.approx(4e-12, rel=1e-4)


def test_stage_fit_drops_an_unstable_pole():
    frequencies = np.array([24.0e9, 24.125e9, 24.25e9])
    # a phase that leads more at the upper edge looks like a negative time constant
    response = model.stage_response(frequencies, 1.0, 0.2, 0.0) * (1 + 2j * np.pi * frequencies * 2e-12)
    _, _, tau = model.fit_stage(frequencies, response)
    assert tau == 0.0


def test_stage_fit_refuses_garbled_input():
    with pytest.raises(model.ModelError):
        model.fit_stage([24e9, 24.1e9], [1 + 1j])
    with pytest.raises(model.ModelError):
        model.fit_stage([24e9, 24.1e9], [1 + 1j, np.nan])
    with pytest.raises(model.ModelError):
        model.fit_stage([24e9], [1 + 1j])


def test_cell_fit_recovers_its_parameters():
    values = model.cell_response(CURRENTS, 27.0, model.F_REF, 40.0, -60.0, 18.0, 30e-15, 0.2e-12)
    cell = model.fit_cell(CURRENTS, values, 27.0)
    assert cell.re == pytest.approx(40.0, rel=1e-4)
    assert cell.im == pytest.approx(-60.0, rel=1e-4)
    assert cell.re_deg == pytest.approx(18.0, rel=1e-3)
    assert cell.cq == pytest.approx(30e-15, rel=1e-3)
    assert cell.tf == pytest.approx(0.2e-12, rel=1e-2)
    assert cell.worst_error < 1e-6


def test_cell_pole_follows_current_and_temperature():
    # at a higher current the quad-emitter pole moves up, so the lag shrinks; at the same current
    # a hotter cell has less gm and lags more
    low, high = model.cell_response([0.2e-3, 2e-3], 27.0, model.F_REF, 50.0, 0.0, 10.0, 30e-15, 0.0)
    assert np.angle(high) > np.angle(low)
    cold, hot = (model.cell_response([0.5e-3], temp, model.F_REF, 50.0, 0.0, 10.0, 30e-15, 0.0)[0]
                 for temp in (-40.0, 105.0))
    assert np.angle(cold) > np.angle(hot)


def test_cell_fit_refuses_garbled_input():
    values = model.cell_response(CURRENTS, 27.0, model.F_REF, 40.0, -60.0, 18.0, 30e-15, 0.0)
    with pytest.raises(model.ModelError):
        model.fit_cell(CURRENTS[:2], values[:2], 27.0)
    with pytest.raises(model.ModelError):
        model.fit_cell(-CURRENTS, values, 27.0)
    with pytest.raises(model.ModelError):
        model.fit_cell(CURRENTS, values[:-1], 27.0)
    with pytest.raises(model.ModelError):
        model.fit_cell(CURRENTS, np.where(np.arange(5) == 2, np.nan, values), 27.0)


def test_tail_currents():
    weights = [1e-6, 2e-6, 4e-6, 8e-6, 16e-6]
    currents = model.tail_currents(0.25e-6, weights, [0, 1, 5, 31])
    assert currents == pytest.approx([0.25e-6, 1.25e-6, 5.25e-6, 31.25e-6])
    with pytest.raises(model.ModelError):
        model.tail_currents(0.25e-6, weights, [32])
    with pytest.raises(model.ModelError):
        model.tail_currents(0.25e-6, weights[:4], [1])


def test_cell_values_separate_the_keep_alive():
    vector = 2.0 - 1.0j
    keep, other = 0.01 + 0.002j, -0.004 + 0.01j
    at_codes = np.array([0.5 + 0.1j, 1.9 - 0.3j]) * vector
    zero = (keep + other) * vector
    flipped = (-keep + other) * vector
    outputs = at_codes + other * vector
    values = model.cell_values(outputs, zero, flipped, vector)
    assert values == pytest.approx([keep, 0.5 + 0.1j, 1.9 - 0.3j])
    with pytest.raises(model.ModelError):
        model.cell_values(outputs, zero, flipped, 0.0)


def test_slopes_pass_through_the_five_conditions():
    def law(temp, supply):
        return 3.0 + 0.01 * (temp - 27) - 2e-5 * (temp - 27) ** 2 + 0.4 * (supply / 2.5 - 1)
    values = {condition.name: law(condition.temp, condition.vdd) for condition in model.CONDITIONS}
    sloped = model.slopes(values)
    for condition in model.CONDITIONS:
        assert model.at(sloped, condition.temp, condition.vdd / 2.5) == pytest.approx(values[condition.name])
    assert model.at(sloped, 65.0, 1.0) == pytest.approx(law(65.0, 2.5))
    with pytest.raises(model.ModelError):
        model.slopes({"nominal": 1.0, "cold": 1.0, "hot": 1.0, "low": 1.0})


def test_model_card_lists_every_slope():
    card = model.model_card("channel_model", {"buf_re": (0.7, 1e-5, 0.0, 0.02, 0.0)})
    assert card.startswith(".model channel_model tamebeam_channel_model")
    for name in ("buf_re=0.7", "buf_re_t1=1e-05", "buf_re_t2=0", "buf_re_s1=0.02", "buf_re_s2=0"):
        assert name in card
    with pytest.raises(model.ModelError):
        model.model_card("channel_model", {"buf_re": (0.7, np.inf, 0.0, 0.0, 0.0)})


def test_phase_difference_known_answer():
    states = np.exp(1j * np.radians(22.5 * np.arange(16)))
    rotated = 2.0 * states * np.exp(1j * 0.7)
    assert measure.phase_difference_deg(rotated, states) == pytest.approx(0.0, abs=1e-9)
    moved = rotated.copy()
    moved[3] *= np.exp(1j * np.radians(4.0))
    # the common phase takes a sixteenth of the step
    assert measure.phase_difference_deg(moved, states) == pytest.approx(4.0 * 15 / 16, rel=1e-3)


def test_phase_difference_finds_the_worst_in_either_place_and_order():
    states = np.exp(1j * np.radians(22.5 * np.arange(16)))
    first, last = states.copy(), states.copy()
    first[0] *= np.exp(1j * np.radians(3.0))
    first[15] *= np.exp(-1j * np.radians(1.0))
    last[15] *= np.exp(1j * np.radians(3.0))
    last[0] *= np.exp(-1j * np.radians(1.0))
    for moved in (first, last):
        forward = measure.phase_difference_deg(moved, states)
        backward = measure.phase_difference_deg(states, moved)
        assert forward == pytest.approx(backward)
        assert 2.5 < forward < 3.0


def test_phase_difference_refuses_garbled_input():
    states = np.exp(1j * np.radians(22.5 * np.arange(16)))
    with pytest.raises(measure.MeasurementError):
        measure.phase_difference_deg(states[:15], states)
    with pytest.raises(measure.MeasurementError):
        measure.phase_difference_deg(np.where(np.arange(16) == 4, np.nan, states), states)
    with pytest.raises(measure.MeasurementError):
        measure.phase_difference_deg(None, states)


def test_model_passes_no_signal_with_enable_low(tmp_path):
    # EN is read against half of VDD (0.6 V): 1.2 V and 0.7 V are on, 0.5 V and 0 V are off
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing: run make model")
    quantities = {"lna_high_re": (3.0, 0, 0, 0, 0), "vec_i_re": (0.8, 0, 0, 0, 0),
                  "dac_i_keep": (1e-3, 0, 0, 0, 0), "dac_q_keep": (1e-3, 0, 0, 0, 0),
                  "cell_i_re": (40.0, 0, 0, 0, 0),
                  "buf_re": (0.7, 0, 0, 0, 0)}
    levels = [1.2, 0.7, 0.5, 0.0]
    control = []
    for index, level in enumerate(levels):
        control += [f"alter ven dc {level}", "ac lin 1 24.1e9 24.1e9", "let vo = v(outp) - v(outn)",
                    f"wrdata level{index}.dat vo", "destroy all"]
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (tmp_path / "enable.sp").write_text("\n".join([
        "model with EN high and low",
        "vcc vcc 0 dc 2.5",
        "vdd vdd 0 dc 1.2",
        "vrf emf 0 dc 0 ac 2",
        "rsrc emf rfin 50",
        "nchannel rfin outp outn vdd en 0 0 0 0 0 0 0 0 0 0 0 0 vcc vdd 0 channel_model",
        "ven en 0 dc 1.2",
        model.model_card("channel_model", quantities).rstrip(),
        ".control", *control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "enable.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    outputs = []
    for index in range(len(levels)):
        row = np.loadtxt(tmp_path / f"level{index}.dat")
        outputs.append(abs(row[1] + 1j * row[2]))
    # on: 1 V at the input (2 V of EMF into 50 Ohm), then the lna, the I vector, the I cell at 1 mA
    # (gm of 0.5 mA over VT at 27 C, times 40 Ohm) and outbuf; the Q cell has no load gain
    cell_gain = 0.5e-3 / 0.025865 * 40.0
    assert outputs[0] == pytest.approx(3.0 * 0.8 * cell_gain * 0.7, rel=0.01)
    assert outputs[1] == pytest.approx(outputs[0], rel=1e-9)
    assert outputs[2] == 0.0
    assert outputs[3] == 0.0
