import re
from pathlib import Path

import numpy as np
import pytest

from icspark.kit import Kit, KitError
from icspark.wire import (Layer, PiModel, Wire, admittance_moments, elmore_s, ladder_elements,
                          ladder_subckt, layer_table, net_elmore_ps, pi_from_moments, pi_model,
                          pi_subckt, rc_file, read_layers)

M3 = Layer("M3", 0.0363251, 0.153955)


def rc_text(skip: str = "", replace: dict[str, str] | None = None) -> str:
    lines = ["# test layers",
             "set_layer_rc -layer M1 -resistance 5.0E-02 -capacitance 1e-10"]
    for k, name in enumerate(("M2", "M3", "M4", "M5", "M6", "M7"), start=2):
        if name == skip:
            continue
        line = f"set_layer_rc -layer {name} -resistance {0.01 * k:.2E} -capacitance {0.1 + 0.01 * k:.3E}"
        lines.append((replace or {}).get(name, line))
    lines += ["set_wire_rc -signal -resistance 3.0E-02 -capacitance 1.7E-01",
              "",
              "set_layer_rc -via V1 -resistance 1.7E-02"]
    return "\n".join(lines) + "\n"


def write_platform(root: Path, config: str, rc: str | None) -> Kit:
    platform = root / "flow" / "platforms" / "asap7"
    platform.mkdir(parents=True)
    (platform / "config.mk").write_text(config)
    if rc is not None:
        (platform / "setRC.tcl").write_text(rc)
    return Kit(root / "pdk", root / "flow")


# layer table

def test_real_table(kit):
    table = layer_table(kit)
    assert list(table) == ["M2", "M3", "M4", "M5", "M6", "M7"]
    assert "M1" not in table
    assert table["M3"].r_kohm_per_um == pytest.approx(0.0363251, rel=1e-12)
    assert table["M3"].c_ff_per_um == pytest.approx(0.153955, rel=1e-12)
    assert rc_file(kit) == kit.platform / "setRC.tcl"


def test_test_table_reads_and_skips_vias(tmp_path):
    config = "export PLATFORM = asap7\nexport SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl\n"
    kit = write_platform(tmp_path, config, rc_text())
    table = layer_table(kit)
    assert list(table) == ["M2", "M3", "M4", "M5", "M6", "M7"]
    assert table["M2"] == Layer("M2", 0.02, 0.12)
    assert table["M7"] == Layer("M7", 0.07, 0.17)


def test_missing_rc_file(tmp_path):
    kit = write_platform(tmp_path, "export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl\n", None)
    with pytest.raises(KitError, match=re.escape(str(kit.platform / "setRC.tcl"))):
        rc_file(kit)
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "none.tcl"))):
        read_layers(tmp_path / "none.tcl")


def test_config_without_rc_setting(tmp_path):
    kit = write_platform(tmp_path, "export PLATFORM = asap7\n# SET_RC_TCL unset\n", rc_text())
    with pytest.raises(KitError, match=re.escape(f"{kit.platform / 'config.mk'}: no SET_RC_TCL line")):
        rc_file(kit)


def test_unknown_kit():
    kit = Kit(Path("/opt/nokit"), Path("/opt/nokit/flow"))
    with pytest.raises(KitError, match="/opt/nokit/flow/platforms/asap7/config.mk"):
        layer_table(kit)


def test_missing_layer(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text(rc_text(skip="M5"))
    with pytest.raises(KitError, match=re.escape(f"{path}: no set_layer_rc line for M5")):
        read_layers(path)


@pytest.mark.parametrize("bad, reason", [
    ("set_layer_rc -layer M4 -resistance 4.0x3E-02 -capacitance 1.4E-01", "-resistance is not a number"),
    ("set_layer_rc -layer M4 -resistance 4.0E-02", "needs exactly"),
    ("set_layer_rc -layer M4 -resistance 4.0E-02 -capacitance", "options do not pair up"),
    ("set_layer_rc -layer M4 -resistance 4.0E-02 -capacitance 0", "-capacitance is not positive"),
    ("set_layer_rc -layer M4 -resistance -4.0E-02 -capacitance 1.4E-01", "-resistance is not positive"),
])
def test_garbled_layer_line(tmp_path, bad, reason):
    path = tmp_path / "setRC.tcl"
    path.write_text(rc_text(replace={"M4": bad}))
    with pytest.raises(KitError, match=re.escape(f"{path}:5: {reason}")) as failure:
        read_layers(path)
    assert bad in str(failure.value)


def test_smallest_positive_value_is_read(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text(rc_text(replace={"M4": "set_layer_rc -layer M4 -resistance 1e-10 -capacitance 1e-10"}))
    assert read_layers(path)["M4"] == Layer("M4", 1e-10, 1e-10)


# wire and ladder

@pytest.mark.parametrize("length, sections", [(1, 10), (30, 10), (30.1, 11), (100, 34), (300, 100)])
def test_section_rule(length, sections):
    assert Wire(M3, length).sections == sections
    capacitors, resistors = ladder_elements(Wire(M3, length))
    assert len(resistors) == sections
    assert len(capacitors) == sections + 1


@pytest.mark.parametrize("length", [0, -1.0, float("nan")])
def test_wire_needs_positive_length(length):
    with pytest.raises(ValueError, match="positive"):
        Wire(M3, length)


def test_wire_totals_and_name():
    wire = Wire(M3, 100)
    assert wire.resistance_ohm == pytest.approx(3632.51, rel=1e-12)
    assert wire.capacitance_ff == pytest.approx(15.3955, rel=1e-12)
    assert wire.name == "M3_100um"
    assert Wire(M3, 12.5).name == "M3_12.5um"


def test_ladder_elements_and_text():
    capacitors, resistors = ladder_elements(Wire(M3, 100), sections=10)
    nodes = ["near"] + [f"n{k}" for k in range(1, 10)] + ["far"]
    assert [node for node, _ in capacitors] == nodes
    assert [(a, b) for a, b, _ in resistors] == list(zip(nodes[:-1], nodes[1:]))
    assert capacitors[0][1] == pytest.approx(0.769775e-15, rel=1e-12)
    assert capacitors[5][1] == pytest.approx(1.53955e-15, rel=1e-12)
    assert capacitors[-1][1] == pytest.approx(0.769775e-15, rel=1e-12)
    assert sum(value for _, value in capacitors) == pytest.approx(15.3955e-15, rel=1e-12)
    assert all(value == pytest.approx(363.251, rel=1e-12) for _, _, value in resistors)

    text = ladder_subckt("wire_m3", Wire(M3, 100), sections=10).splitlines()
    assert text[0] == ".subckt wire_m3 near far"
    assert text[-1] == ".ends"
    assert "r1 near n1 363.251" in text
    assert "r10 n9 far 363.251" in text
    assert "c1 near 0 7.69775e-16" in text
    assert "c2 n1 0 1.53955e-15" in text
    assert len(text) == 2 + 10 + 11


@pytest.mark.parametrize("sections", [0, 2.5, True])
def test_bad_section_count(sections):
    with pytest.raises(ValueError, match="section count"):
        ladder_elements(Wire(M3, 100), sections=sections)


# moments

def nodal_moments(capacitors, resistors):
    nodes = ["near"] + [b for _, b, _ in resistors]
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)
    g, c = np.zeros((size, size)), np.zeros((size, size))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        g[i, i] += 1 / ohms
        g[j, j] += 1 / ohms
        g[i, j] -= 1 / ohms
        g[j, i] -= 1 / ohms
    for node, farads in capacitors:
        c[index[node], index[node]] += farads

    # near held at 1 V; inner voltages as a power series in s
    inner_g, inner_c = g[1:, 1:], c[1:, 1:]
    terms = [np.linalg.solve(inner_g, -g[1:, 0])]
    for _ in range(3):
        terms.append(np.linalg.solve(inner_g, -inner_c @ terms[-1]))
    y = [g[0, 0] + g[0, 1:] @ terms[0]]
    y += [g[0, 1:] @ terms[k] + (c[0, 0] if k == 1 else 0.0) for k in (1, 2, 3)]
    return y


def test_moments_against_nodal_solution():
    capacitors, resistors = ladder_elements(Wire(M3, 100))
    y0, *expected = nodal_moments(capacitors, resistors)
    assert abs(y0) < 1e-12
    got = admittance_moments(capacitors, resistors)
    for value, reference in zip(got, expected):
        assert value == pytest.approx(reference, rel=1e-9)


def test_moments_of_one_section_by_hand():
    # near 1 fF, 100 ohm, far 3 fF: Y = s (C1 + C2) - R C2^2 s^2 + R^2 C2^3 s^3
    capacitors = [("near", 1e-15), ("far", 3e-15)]
    y1, y2, y3 = admittance_moments(capacitors, [("near", "far", 100.0)])
    assert y1 == pytest.approx(4e-15, rel=1e-12)
    assert y2 == pytest.approx(-100 * 9e-30, rel=1e-12)
    assert y3 == pytest.approx(1e4 * 27e-45, rel=1e-12)


@pytest.mark.parametrize("capacitors, resistors, reason", [
    ([("near", 1e-15)], [], "no resistors"),
    ([("near", 1e-15)], [("n1", "far", 10.0)], "does not continue"),
    ([("near", 1e-15)], [("near", "n1", 10.0), ("n1", "near", 10.0)], "does not continue"),
    ([("near", 1e-15)], [("near", "n1", 10.0)], "not far"),
    ([("n7", 1e-15)], [("near", "far", 10.0)], "not on the chain"),
    ([("far", 1e-15)], [("near", "far", -10.0)], "has value"),
])
def test_moments_need_a_chain(capacitors, resistors, reason):
    with pytest.raises(ValueError, match=reason):
        admittance_moments(capacitors, resistors)


# reduced pi

def test_pi_of_the_uniform_line():
    r, c = 1234.0, 56e-15
    pi = pi_from_moments(c, -r * c ** 2 / 3, 2 * r ** 2 * c ** 3 / 15)
    assert pi.c_near_f == pytest.approx(c / 6, rel=1e-12)
    assert pi.r_ohm == pytest.approx(12 * r / 25, rel=1e-12)
    assert pi.c_far_f == pytest.approx(5 * c / 6, rel=1e-12)


def test_pi_of_the_ladder_nears_the_line():
    # measured at 100 sections: c_near +2.50e-4, r +7.5e-5, c_far -5.0e-5 relative;
    # the ladder's moments approach the line's as 1/N^2, and c_near, a difference of
    # two near-equal terms, carries five times c_far's error (it is a fifth of its size)
    wire = Wire(M3, 300)
    r, c = wire.resistance_ohm, wire.capacitance_ff * 1e-15
    pi = pi_model(wire)
    assert wire.sections == 100
    assert pi.c_near_f == pytest.approx(c / 6, rel=3e-4)
    assert pi.r_ohm == pytest.approx(12 * r / 25, rel=1e-4)
    assert pi.c_far_f == pytest.approx(5 * c / 6, rel=1e-4)
    coarse = pi_from_moments(*admittance_moments(*ladder_elements(wire, 50)))
    assert (coarse.c_near_f - c / 6) / (pi.c_near_f - c / 6) == pytest.approx(4, rel=1e-2)


def test_zero_resistance_pi():
    assert pi_from_moments(5e-15, 0.0, 0.0) == PiModel(5e-15, 0.0, 0.0)
    bare = Wire(Layer("M0", 0.0, 0.1), 50)
    pi = pi_model(bare)
    assert (pi.c_near_f, pi.r_ohm, pi.c_far_f) == (pytest.approx(5e-15, rel=1e-12), 0.0, 0.0)


@pytest.mark.parametrize("moments, reason", [
    ((1e-16, -1e-24, 2e-33), "negative element"),
    ((4e-14, 1e-24, 2e-33), "negative element"),
    ((4e-14, -1e-24, -2e-33), "negative element"),
    ((-1e-15, 0.0, 0.0), "negative capacitance"),
    ((4e-14, -1e-24, 0.0), "only one"),
    ((4e-14, 0.0, 2e-33), "only one"),
])
def test_moments_with_a_negative_element_fail(moments, reason):
    with pytest.raises(ValueError, match=reason):
        pi_from_moments(*moments)


def test_pi_text():
    text = pi_subckt("pi_m3", PiModel(1.5e-15, 250.0, 7.5e-15))
    assert text == (".subckt pi_m3 near far\n"
                    "cnear near 0 1.5e-15\n"
                    "rpi near far 250\n"
                    "cfar far 0 7.5e-15\n"
                    ".ends\n")
    with pytest.raises(ValueError):
        pi_subckt("two words", PiModel(1.5e-15, 250.0, 7.5e-15))


# elmore delay

def test_net_elmore_by_hand():
    # M3 100 um: R = 36.3251 ohm/um * 100 um = 3632.51 ohm, C = 15.3955 fF, Crx 0.6 fF
    # R (C/2 + Crx) = 3632.51 * 8.29775 ohm fF = 30141.66 ohm fF = 30.14166 ps
    assert net_elmore_ps(Wire(M3, 100), 0.6) == pytest.approx(30.14166, rel=1e-6)


@pytest.mark.parametrize("sections", [1, 2, 10, 34, 100])
def test_ladder_elmore_is_half_rc(sections):
    wire = Wire(M3, 100)
    half_rc_ps = wire.resistance_ohm * wire.capacitance_ff / 2 * 1e-3
    assert net_elmore_ps(wire, 0.0, sections) == pytest.approx(half_rc_ps, rel=1e-12)


def test_elmore_counts_only_capacitance_beyond():
    capacitors = [("near", 5e-15), ("mid", 2e-15), ("far", 3e-15)]
    forward = [("near", "mid", 100.0), ("mid", "far", 200.0)]
    assert elmore_s(capacitors, forward, 1e-15) == pytest.approx(100 * 6e-15 + 200 * 4e-15, rel=1e-12)
    swapped = [("near", "mid", 200.0), ("mid", "far", 100.0)]
    assert elmore_s(capacitors, swapped, 1e-15) == pytest.approx(200 * 6e-15 + 100 * 4e-15, rel=1e-12)
    with pytest.raises(ValueError, match="load"):
        elmore_s(capacitors, forward, -1e-15)


def test_layer_line_with_a_trailing_word(tmp_path):
    bad = "set_layer_rc -layer M4 -resistance 4.0E-02 -capacitance 1.4E-01 extra"
    path = tmp_path / "setRC.tcl"
    path.write_text(rc_text(replace={"M4": bad}))
    with pytest.raises(KitError, match=re.escape(f"{path}:5: options do not pair up")) as failure:
        read_layers(path)
    assert bad in str(failure.value)


# coarse ladder: the same pi sections, fewer of them

UNIFORM = Layer("M3", 0.01, 0.1)  # 300 um: R = 3000 ohm, C = 30 fF


@pytest.mark.parametrize("sections", range(2, 9))
def test_coarse_ladder_adds_up_to_the_wire(sections):
    wire = Wire(UNIFORM, 300)
    capacitors, resistors = ladder_elements(wire, sections)
    assert len(resistors) == sections
    assert sum(ohms for _, _, ohms in resistors) == pytest.approx(3000.0, rel=1e-12)
    assert sum(farads for _, farads in capacitors) == pytest.approx(30e-15, rel=1e-12)
    # C/2N at both ends, C/N inside
    assert capacitors[0][1] == capacitors[-1][1] == pytest.approx(30e-15 / (2 * sections), rel=1e-12)
    assert all(farads == pytest.approx(30e-15 / sections, rel=1e-12) for _, farads in capacitors[1:-1])
    # far-end Elmore delay RC/2 = 3000 ohm * 30 fF / 2 = 45 ps for every N
    assert elmore_s(capacitors, resistors) * 1e12 == pytest.approx(45.0, rel=1e-12)


def test_coarse_ladder_of_three_by_hand():
    # 1000 ohm sections; 5 fF at the ends and 10 fF inside.
    # far end: 1000 (10 + 10 + 5) + 1000 (10 + 5) + 1000 * 5 ohm fF = 45 ps
    # with 0.6 fF on the far node: 45 ps + 3000 ohm * 0.6 fF = 46.8 ps
    text = ladder_subckt("net_rc3", Wire(UNIFORM, 300), 3).splitlines()
    assert text == [".subckt net_rc3 near far",
                    "r1 near n1 1000", "r2 n1 n2 1000", "r3 n2 far 1000",
                    "c1 near 0 5e-15", "c2 n1 0 1e-14", "c3 n2 0 1e-14", "c4 far 0 5e-15",
                    ".ends"]
    assert net_elmore_ps(Wire(UNIFORM, 300), 0.6, 3) == pytest.approx(46.8, rel=1e-12)
