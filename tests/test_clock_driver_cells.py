import copy
import re

import pytest

from ormer_bridge.benches import decks
from ormer_bridge.blocks import clock_driver, reference_chain
from ormer_bridge.design import DesignError, load_design
from ormer_bridge.layout.cell import SizeError
from ormer_bridge.spice import logical_lines

DESIGN = "design/sg13g2/clock_driver.toml"


# the driver's starting sizes in the zvs arrangement, which these cases render
START = {"leg1": [500.0, 1150.0], "leg2": [125.0, 290.0], "s1": [40.0, 92.0], "s2": [140.0, 322.0],
         "gate_n": {"pull_down": 150.0, "pull_up": 240.0, "helper": 120.0, "bypass": 240.0},
         "gate_p": {"pull_up": 400.0, "pull_down": 180.0, "helper": 90.0, "bypass": 180.0}}


@pytest.fixture(scope="module")
def design():
    loaded = load_design(DESIGN)
    kit = loaded.pop("kit_module")
    result = copy.deepcopy(loaded)
    result["kit_module"] = kit
    result["cells"]["clock_driver"]["arrangement"] = "zvs"
    result["driver"].update(copy.deepcopy(START))
    result["driver"]["c_g"] = dict(result["driver"]["c_g"], rows=2, columns=4)
    return result


def copied(design):
    """A deep copy of a loaded design; the kit module is shared."""
    kit = design["kit_module"]
    result = copy.deepcopy({key: value for key, value in design.items() if key != "kit_module"})
    result["kit_module"] = kit
    return result


def devices(text):
    """{instance: (nets, model, parameters)} of a one-subcircuit schematic."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].upper() != "X":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (nets[:-1], nets[-1], dict(word.split("=") for word in words if "=" in word))
    return found


def ports(text):
    line = next(line for line in logical_lines(text) if line.lower().startswith(".subckt"))
    return line.split()[2:]


def test_driver_has_its_ports_nets_and_real_devices(design):
    text = clock_driver.schematic(design, "clock_driver")
    assert ports(text) == ["clk_in", "stop", "clk", "vdd", "vss"]
    found = devices(text)
    nets = {net for pins, _, _ in found.values() for net in pins}
    assert {"vg", "int", "gp", "gn", "a", "park", "hdr_g", "mns_g", "rdy", "wake"} <= nets
    assert {model for _, model, _ in found.values()} == {"sg13_lv_nmos", "sg13_lv_pmos",
                                                         "cap_cmim", "inductor2"}
    assert " m=" not in text
    assert found["XLF"][0] == ["int", "clk", "vss"]
    assert found["XMN1"][0] == ["clk", "gn", "vss", "vss"]
    assert found["XMP1"][0] == ["clk", "gp", "vg", "vg"]
    assert found["XMP3"][0] == ["gn", "clk", "gn_up", "vg"]
    assert found["XMN3"][0] == ["gp", "clk", "gp_down", "vss"]
    assert found["XMPH"][0] == ["vg", "hdr_g", "vdd", "vdd"]
    assert found["XMNS"][0] == ["clk", "mns_g", "vss", "vss"]
    assert found["XMVD"][0] == ["vg", "dis", "vss", "vss"]
    assert sum(1 for name in found if name.startswith("XCF_")) == 40
    assert sum(1 for name in found if name.startswith("XCG_")) == 8
    assert found["XMP1"][2] == {"w": "1150u", "l": "0.13u", "ng": "200"}


def test_stop_logic_latches_park_on_clk_in_high_and_senses_vg(design):
    found = devices(clock_driver.schematic(design, "clock_driver"))
    # the park latch passes rel while clk_in is high and holds park while it is low
    assert found["XPLFN2"][0] == ["park", "clk_in", "plf_n", "vss"]
    assert found["XPLFP2"][0] == ["park", "clk_in_n", "plf_p", "vdd"]
    assert found["XPLBN2"][0] == ["park", "clk_in_n", "plb_n", "vss"]
    # release needs stop low, ready and wake; stop comes straight from the pin
    assert {found[f"XRELN{index}"][0][1] for index in (1, 2, 3)} == {"stop", "rdy_sn", "wake_b"}
    # ready reaches rel through a latch open while clk_in is low
    assert found["XRSFN2"][0] == ["rdy_s", "clk_in_n", "rsf_n", "vss"]
    # the sense pmos compares vg with a reference a diode drop below vdd
    assert found["XVSP"][0] == ["vs", "ref", "vg", "vdd"]
    assert found["XVSD"][0] == ["ref", "ref", "vdd", "vdd"]
    assert found["XVSK"][0][1] == "sense_on" and found["XVSK"][2]["l"] == "0.5u"
    # every gate of the stop logic runs from vdd, never from the gated rail
    for name, (pins, model, _) in found.items():
        if name[1:3] in ("SB", "WM", "WS", "RD", "RE", "PL", "HD", "SD", "DV", "SE", "MN"):
            if model == "sg13_lv_pmos" and not name.startswith("XMN"):
                assert pins[3] == "vdd", name


def test_gating_sizes_are_checked(design):
    for key, value, message in (("stop_buffer", [[4.0, 9.2]], "two"),
                                ("header_driver", [[24.0, 55.2], [80.0, 184.0]], "3 "),
                                ("shorting_driver", [[4.0, 9.2]] * 3, "4 "),
                                ("sense", {"diode": 4.0}, "sense.sink"),
                                ("power_detect", {"detect": 0.15, "detect_length": 2.001,
                                                  "pull_up": 0.15}, "off the"),
                                ("discharge", 0.0, "positive")):
        variant = copied(design)
        variant["driver"]["gating"][key] = value
        with pytest.raises(SizeError, match=message):
            clock_driver.schematic(variant, "clock_driver")


def test_simplified_arrangement_drives_leg1_from_int(design):
    variant = copied(design)
    variant["cells"]["clock_driver"]["arrangement"] = "simplified"
    found = devices(clock_driver.schematic(variant, "clock_driver"))
    assert found["XMN1"][0][1] == "int" and found["XMP1"][0][1] == "int"
    assert not any(name in found for name in ("XMP3", "XMN3", "XGNB", "XGPB"))
    assert "v(xdut.gp)" not in decks.steady_deck(variant)
    variant["cells"]["clock_driver"]["arrangement"] = "resonant"
    with pytest.raises(DesignError, match="arrangement 'resonant'"):
        clock_driver.schematic(variant, "clock_driver")


def test_sizes_off_the_grid_or_missing_are_refused(design):
    for path, value, message in ((("driver", "leg1"), [500.0, 1150.002], "off the 0.005 um grid"),
                                 (("driver", "leg1"), [500.0], r"\[nmos, pmos\]"),
                                 (("driver", "gate_n", "bypass"), -1.0, "positive"),
                                 (("driver", "c_f", "unit"), 40.0, "outside the cap_cmim")):
        variant = copied(design)
        node = variant
        for key in path[:-1]:
            node = node[key]
        node[path[-1]] = value
        with pytest.raises(SizeError, match=message):
            clock_driver.schematic(variant, "clock_driver")
    variant = copied(design)
    del variant["driver"]["gate_p"]
    with pytest.raises(DesignError, match=r"no \[driver.gate_p\]"):
        clock_driver.schematic(variant, "clock_driver")


def test_reference_chain_is_fo4_into_the_load(design):
    stages = reference_chain.stages(design)
    widths = [stage["nmos"]["width"] + stage["pmos"]["width"] for stage in stages]
    for first, second in zip(widths, widths[1:]):
        assert second / first == pytest.approx(4.0, rel=0.01)
    gate = design["reference_chain"]["per_um"]["gate_ff"] / 1000
    assert 4 * widths[-1] * gate == pytest.approx(reference_chain.load_pf(design), rel=0.01)
    # the sinks' 4 x (120 + 260) um of gate
    assert reference_chain.load_pf(design) == pytest.approx(1520 * gate)
    text = reference_chain.schematic(design, "reference_chain")
    assert ports(text) == ["clk_in", "clk", "vdd", "vss"]
    assert len(devices(text)) == 2 * design["reference_chain"]["stages"]
    extra = reference_chain.clock_net_pf(design, load=0.0)
    assert extra == pytest.approx(widths[-1] * design["reference_chain"]["per_um"]["drain_ff"] / 1000,
                                  rel=1e-6)


def test_matched_chain_is_the_driver_chain_and_leg1(design):
    found = devices(clock_driver.schematic(design, "matched_chain"))
    driver = devices(clock_driver.schematic(design, "clock_driver"))
    for name in ("XS1N", "XS1P", "XS2N", "XS2P", "XMN1", "XMP1"):
        assert found[name][2] == driver[name][2]
    assert found["XGN"][2]["w"] == "330u" and found["XGP"][2]["w"] == "640u"
    assert not any(model == "inductor2" for _, model, _ in found.values())


def test_matched_chain_of_the_simplified_arrangement_drives_leg1_from_leg2(design):
    variant = copied(design)
    variant["cells"]["clock_driver"]["arrangement"] = "simplified"
    found = devices(clock_driver.schematic(variant, "matched_chain"))
    driver = devices(clock_driver.schematic(variant, "clock_driver"))
    assert found["XGN"][2] == driver["XMN2"][2] and found["XGP"][2] == driver["XMP2"][2]
    assert found["XGN"][0] == ["g", "a", "vss", "vss"]


def test_inductor_model_is_three_pin_inductor2(design):
    text = clock_driver.inductor_model(design)
    assert re.search(r"(?m)^\.subckt inductor2 LA LB SUB ", text)
    assert "Lspiral LA coil" in text


def test_decks_leave_models_temperature_and_vdd_to_signoff(design):
    for text in (decks.steady_deck(design), decks.saving_deck(design)):
        assert text.startswith("* ")
        lines = logical_lines(text)
        assert not [line for line in lines if re.match(r"\.(lib|temp|param|include)\b", line, re.I)]
        assert ".control" in lines and lines[-1] == ".end"
        assert "0.1 ohm and 5e-11 H" in text and "bumps'" in text
    saving = decks.saving_deck(design)
    assert saving.count(" clock_driver\n") == 2 and saving.count(" reference_chain\n") == 2
    start = next(line for line in logical_lines(saving) if line.startswith(".ic "))
    for tag in ("2g", "1g5"):
        assert f"v(xdriver_{tag}.int)=0 v(xdriver_{tag}.park)=0 v(xdriver_{tag}.park_b)={{vdd}}" in start


def test_hand_wrapper_loads_the_corner(tmp_path):
    corner = {"process": "ss", "vdd": 1.08, "temp": 125.0, "res": "wcs", "cap": "wcs"}
    folder = decks.hand_wrapper("steady", "slow_hot", corner, tmp_path)
    text = (folder / "deck.sp").read_text()
    for line in ("cornerMOSlv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs",
                 ".temp 125", ".param vdd=1.08", ".include ../../steady.sp",
                 ".include ../../../models/clock_driver/inductor2.spice"):
        assert line in text
    assert "osdi" in (folder / ".spiceinit").read_text()
