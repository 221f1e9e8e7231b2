import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tresar import blocks, model_bench
from tresar.blocks import BlockError, STEPS

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=2 l=2"


SMALL = (3, 2, 1, 1, 1, 1, 1, 1, 1, 1, 1)


def cdac_text(groups=SMALL, dummy=1, stray=None):
    lines = [".subckt cdac_side top ctl3 ctl2 ctl1 vref avss avdd", "* top plate wire estimate"]
    for k, units in enumerate(groups, start=1):
        lines.append(f"XD{k} ctl{k} bot{k} vref avdd avss dac_driver wn=1 wp=2")
        lines += [f"XC{k}_{u} top bot{k} {UNIT}" for u in range(units)]
    lines += [f"XCD_{u} top avss {UNIT}" for u in range(dummy)]
    if stray:
        lines.append(stray)
    lines.append(".ends cdac_side")
    return "\n".join(lines) + "\n"


def corner(tmp_path, vref=1.5):
    return blocks.Corner(name="tt", header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                         folder=tmp_path, vdd=1.8, vref=vref, vcm=0.75, temperature=27.0, seed=1)


# DAC groups from the netlist

def test_groups_are_counted_on_their_bottom_plates(monkeypatch):
    monkeypatch.setattr(blocks, "UNITS_A_SIDE", 15)
    units, dummy, unit = blocks.dac_groups(cdac_text())
    assert units == SMALL
    assert dummy == 1
    assert unit == ["sky130_fd_pr__cap_mim_m3_1", "l=2", "w=2"]


def test_flat_extraction_reads_like_the_schematic(monkeypatch):
    # no driver instances, sizes in the extractor's order, shorted edge dummies
    monkeypatch.setattr(blocks, "UNITS_A_SIDE", 15)
    lines = [".subckt cdac_side top ctl3 ctl2 ctl1 vref avss avdd"]
    index = 0
    for k, units in enumerate(SMALL, start=1):
        for _ in range(units):
            lines.append(f"X{index} top bot{k} sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
            index += 1
    lines += [f"X{index} top avss sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
              "X900 avss avss sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
              "X901 bot1_n n1 avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.15", ".ends"]
    units, dummy, unit = blocks.dac_groups("\n".join(lines) + "\n")
    assert units == SMALL
    assert dummy == 1
    assert unit == ["sky130_fd_pr__cap_mim_m3_1", "l=2", "w=2"]


def test_swapped_groups_show_in_the_counts(monkeypatch):
    monkeypatch.setattr(blocks, "UNITS_A_SIDE", 15)
    swapped = (3, 1, 2) + SMALL[3:]
    assert blocks.dac_groups(cdac_text(groups=swapped))[0] == swapped


def test_group_without_units_fails(monkeypatch):
    monkeypatch.setattr(blocks, "UNITS_A_SIDE", 15)
    with pytest.raises(BlockError, match="bot3 of cdac_side holds no unit"):
        blocks.dac_groups(cdac_text(groups=(4, 2, 0) + SMALL[3:]))


def test_unit_on_an_unowned_net_fails(monkeypatch):
    monkeypatch.setattr(blocks, "UNITS_A_SIDE", 16)
    with pytest.raises(BlockError, match="no group's bottom plate"):
        blocks.dac_groups(cdac_text(stray=f"XCX top floating {UNIT}"))


def test_wrong_unit_count_fails():
    with pytest.raises(BlockError, match="not 512"):
        blocks.dac_groups(cdac_text())


def test_missing_subcircuit_fails():
    with pytest.raises(BlockError, match="no subcircuit cdac_side"):
        blocks.dac_groups(".subckt other a b\n.ends other\n")


# Ideal search and bottom plates

def test_falling_groups_switch_on_the_higher_side_and_lifted_on_the_lower():
    decisions = [1, 0, 1] + [0] * 8
    p_side, n_side = blocks.side_controls(decisions)
    assert (p_side[0], n_side[0]) == (1, 0)
    assert (p_side[1], n_side[1]) == (0, 1)
    assert (p_side[2], n_side[2]) == (0, 1)
    assert (p_side[3], n_side[3]) == (1, 0)


def test_bottom_shift_of_one_falling_and_one_lifted_group():
    controls = [1, 0, 1] + [0] * 8
    expected = (-224 + 71) / 512 * 1.5
    assert blocks.bottom_shift(controls, 1.5) == pytest.approx(expected)


@pytest.mark.parametrize("x_lsb", [-500.3, -180.7, -0.4, 0.6, 174.2, 401.9])
def test_search_ends_within_a_step_of_the_input(x_lsb):
    p_side, n_side = blocks.side_controls(blocks.ideal_search(x_lsb))
    shift = blocks.bottom_shift(p_side, 1.5) - blocks.bottom_shift(n_side, 1.5)
    residue = x_lsb + blocks.SEARCH_ATTENUATION * shift / (1.5 / 512)
    assert abs(residue) <= 1.0


# Charge curve grid

def test_spline_follows_a_smooth_curve():
    vd = np.linspace(-1.44, 1.44, 11)
    curve = 1e-4 * np.sin(2.5 * vd)
    grid, error = blocks.smooth_curve(vd[::-1], curve[::-1])
    assert grid[0] == pytest.approx(-1.44) and grid[-1] == pytest.approx(1.44)
    assert np.max(np.abs(error - 1e-4 * np.sin(2.5 * grid))) < 2e-6


# Kit parameters

def test_kit_parameter_takes_the_corner_factor(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + mc\n.param sw_mm_cmim = 4.7e-03\n")
    (tmp_path / "header.spice").write_text(f".param corner_factor=1\n.include {kit}\n")
    here = corner(tmp_path)
    assert blocks.kit_parameter(here, "sw_cap_mim_dw") == pytest.approx(2.45e-7)
    assert blocks.kit_parameter(here, "sw_mm_cmim") == pytest.approx(4.7e-3)
    with pytest.raises(BlockError, match="give no sw_missing"):
        blocks.kit_parameter(here, "sw_missing")


# Decks through ngspice

def test_simulate_reads_printed_figures(tmp_path):
    text = ("* known answer\nV1 a 0 3\nR1 a 0 1k\n.control\nop\nlet x = v(a)*0.5\n"
            "echo \"half_three = $&x\"\n.endc\n.end\n")
    assert blocks.simulate(corner(tmp_path), "known", text) == {"half_three": 1.5}


def test_simulate_fails_on_an_error(tmp_path):
    text = "* broken\nR1 a 0 1k\n.tran 1n 10n\n.control\nrun\nmeas tran x find v(missing) at=5n\n.endc\n.end\n"
    with pytest.raises(BlockError):
        blocks.simulate(corner(tmp_path), "broken", text)


# Reference errors and feedthrough

def settling_figures():
    figures = {f"residue_d{k}_lsb": 0.01 * k for k in range(2, 13)}
    figures.update({f"step_d{k}_lsb": 10.0 for k in range(2, 13)})
    figures.update({f"vref_dev_d{k}_mv": -0.5 * k for k in range(2, 13)})
    return figures


def test_reference_errors_are_read_in_volts_with_none_at_the_first_decision():
    errors = blocks.reference_errors(settling_figures())
    assert len(errors) == 12
    assert errors[0] == 0.0
    assert errors[1] == pytest.approx(-1.0e-3)
    assert errors[11] == pytest.approx(-6.0e-3)
    assert blocks.residues_of(settling_figures())[0] == pytest.approx(0.002)


def test_missing_reference_error_fails():
    figures = settling_figures()
    del figures["vref_dev_d7_mv"]
    with pytest.raises(BlockError, match="vref_dev_d7_mv"):
        blocks.reference_errors(figures)


def toy_core(path, coupling="inp top_p 3f\nCin_n inn top_n 3f"):
    # two capacitive dividers behind ideal switches, a stand-in of sar_core for the deck alone
    controls = " ".join(f"ctl{side}{k}" for side in "pn" for k in range(11, 0, -1))
    path.write_text("\n".join([
        "* toy core",
        f".subckt sar_core inp inn clk sample cmp_en {controls} ibias out outb vref avdd avss",
        "Sp inp top_p sample 0 closed",
        "Sn inn top_n sample 0 closed",
        ".model closed sw vt=0.9 vh=0.1 ron=10 roff=1e15",
        f"Cin_p {coupling}",
        "Cp top_p 0 4.8p",
        "Cn top_n 0 4.8p",
        "Rleak_p top_p 0 1e15",
        "Rleak_n top_n 0 1e15",
        ".ends sar_core",
    ]) + "\n")
    return path


def test_feedthrough_of_a_known_divider(tmp_path):
    here = corner(tmp_path)
    here.header.write_text(".param vdd=1.8 vref=1.5\n")
    here.netlist.write_text("* no cells\n")
    f = blocks.switch_feedthrough(here, core=toy_core(tmp_path / "core.spice"))
    assert f == pytest.approx(3e-15 / (4.8e-12 + 3e-15), rel=0.01)

    # the same coupling from the opposite input cancels
    dummy = toy_core(tmp_path / "dummy.spice", coupling="inp top_p 3f\nCin_n inn top_n 3f\n"
                     "Cdummy_p inn top_p 3f\nCdummy_n inp top_n 3f")
    assert abs(blocks.switch_feedthrough(here, core=dummy)) < 1e-5


def test_feedthrough_needs_its_figures_and_an_input_step():
    figures = {f"{signal}_{name}": 0.0 for signal in ("top_d", "input_d")
               for name in ("before_away", "after_away", "before_back", "after_back")}
    figures.update(input_d_after_away=1.0, top_d_after_away=6e-4, input_d_before_back=1.0,
                   top_d_before_back=6e-4, top_d_after_back=0.0)
    assert blocks.feedthrough_of(figures) == pytest.approx(6e-4)
    with pytest.raises(BlockError, match="moved by"):
        blocks.feedthrough_of(dict(figures, input_d_after_away=0.01))
    del figures["top_d_after_back"]
    with pytest.raises(BlockError, match="top_d_after_back"):
        blocks.feedthrough_of(figures)


# Model bench helpers

def test_nominal_words_of_the_generated_wrapper():
    words, offset = model_bench.nominal_words()
    assert len(words) == 12
    assert words[0] == math.floor(2 * 224 * float(
        (Path(blocks.ROOT) / "benches/nominal_attenuation.spice").read_text().split("a_words =")[1]) * 16 + 0.5)
    assert offset > 0


def test_garbled_wrapper_fails(tmp_path):
    wrapper = tmp_path / "wrapper.sv"
    wrapper.write_text("localparam logic [12:0] W1 = 13'd7052;\n")
    with pytest.raises(BlockError, match="no W2"):
        model_bench.nominal_words(wrapper)


def test_drawn_weights_of_ideal_groups_are_twice_the_units():
    caps = np.asarray(STEPS, dtype=float) * 9e-15
    record = SimpleNamespace(group_cap_p=caps, group_cap_n=caps)
    assert np.allclose(model_bench.model_weights(record), 2 * np.asarray(STEPS))


@pytest.mark.parametrize("where", [0, 10])
def test_word_error_picks_the_worst_in_either_place(where):
    weights = 2 * np.asarray(STEPS, dtype=float)
    words = [int(16 * w) for w in weights] + [16]
    words[where] += 3
    other = 10 - where
    words[other] -= 1
    assert model_bench.word_error(words, weights) == pytest.approx(3 / 16)


def test_missing_codes_lists_every_empty_code():
    codes = np.setdiff1d(np.arange(1024), [0, 5, 1023])
    assert list(model_bench.missing_codes(np.repeat(codes, 3))) == [0, 5, 1023]
    assert model_bench.missing_codes(np.arange(1024)).size == 0


def test_full_scale_after_trim_and_its_tone():
    stimulus = model_bench.Ramp(-1.0, 1.0, 2049)
    solution = SimpleNamespace(code_counts=2.0)
    here = SimpleNamespace(vref=1.5)
    assert model_bench.full_scale(solution, stimulus, 0.98, here) == pytest.approx(2.0)
    assert model_bench.full_scale(model_bench.Rejected([], 0), stimulus, 0.98, here) == pytest.approx(2.94)
    assert model_bench.tone(2.0).amplitude == pytest.approx(10 ** (-0.5 / 20))


def test_codes_that_do_not_follow_the_words_fail():
    words = list(model_bench.PLAIN_WORDS)
    record = SimpleNamespace(raw=np.array([0, 4095, 2048]), dout=np.array([0, 1023, 448]))
    model_bench.same_codes(record, words, 0, "part")
    record.dout[2] = 449
    with pytest.raises(model_bench.ModelError, match="differ"):
        model_bench.same_codes(record, words, 0, "part")
