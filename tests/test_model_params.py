import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402
from model_params import ParamsError  # noqa: E402

SCRIPT = ROOT / "scripts" / "model_params.py"
WEIGHTS = [64] * 16 + [32, 16, 16, 8, 4, 2, 1, 1]
MSB = (9.505, 9.505)
LSB = (1.14, 1.145)
CU = 2.14e-15
KEYS = {"corner", "temp_c", "vdd", "vref", "vcm", "mismatch", "estimated", "notes", "a", "b"}
HALF_KEYS = {"cap_p", "cap_n", "parasitic_p", "parasitic_n", "trip_v", "noise_v", "settle_residue", "tau_sample"}


def arrays(msb_line=None, lsb_extra="", drop=None, msb_pins=None):
    """msb_array in the extracted style and lsb_array in the schematic style, one Cu per LSB instance."""
    pins = msb_pins or ["tp", "tn"] + [f"bp{k}" for k in range(16)] + [f"bn{k}" for k in range(16)] + ["vss"]
    rename = dict(zip(["tp", "tn"] + [f"bp{k}" for k in range(16)] + [f"bn{k}" for k in range(16)] + ["vss"], pins))
    msb = [f".subckt msb_array {' '.join(pins[:18])}", "+ " + " ".join(pins[18:])]
    number = 0
    for side in "pn":
        for plate in range(16):
            if (side, plate) == drop:
                continue
            line = f"X{number} {rename['t' + side]} {rename[f'b{side}{plate}']} cap_cmim l=9.505u w=9.505u"
            msb.append(msb_line if msb_line and number == 0 else line)
            number += 1
    msb += ["X99 vss vss cap_cmim l=9.505u w=9.505u", "Cw1 tp vss 5.9e-15", "Rfloat0 sub 0 1e15", ".ends msb_array"]
    lsb = [".subckt lsb_array tp tn bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23",
           "+ bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23", "* one Cu each"]
    for side in "pn":
        for plate, count in zip(range(16, 24), WEIGHTS[16:]):
            for copy in range(count):
                lsb.append(f"xc{side}{plate}_{copy} t{side} b{side}{plate} cap_cmim w=1.14u l=1.145u ; Cu")
    lsb += [lsb_extra, ".ends lsb_array"]
    return "\n".join(msb + lsb) + "\n"


def half():
    return model_params.read_half((ROOT / "cells" / "half.spice").read_text())


def test_numbers_with_suffixes_and_garbage():
    assert model_params.spice_number("9.505u") == pytest.approx(9.505e-6)
    assert model_params.spice_number("15f") == pytest.approx(15e-15)
    assert model_params.spice_number("1.5E-15") == pytest.approx(1.5e-15)
    assert model_params.spice_number("2meg") == pytest.approx(2e6)
    assert model_params.spice_number("3m") == pytest.approx(3e-3)
    for text in ("{w}", "", "u1", "1..2"):
        with pytest.raises(ParamsError):
            model_params.spice_number(text)


def test_instances_and_areas_of_both_arrays():
    sides = model_params.cap_instances(arrays(), half())
    for side in "pn":
        found = sides[side]
        assert len(found) == 16 + sum(WEIGHTS[16:])
        counts = [sum(1 for item in found if item[1] == plate) for plate in range(24)]
        assert counts == [1] * 16 + WEIGHTS[16:]
        msb = [item for item in found if item[1] < 16]
        assert {(width, length) for _, _, width, length, _ in msb} == {MSB}
        assert {(width, length) for _, plate, width, length, _ in found if plate >= 16} == {LSB}
        assert [item[1] for item in found] == sorted(item[1] for item in found)
    # the dummy tied to vss on both plates is no plate capacitor
    assert not any(name.endswith(".x99") for name, *_ in sides["p"] + sides["n"])
    assert sum(w * l * m for _, plate, w, l, m in sides["p"] if plate == 16) == pytest.approx(32 * 1.14 * 1.145)


def test_pins_are_mapped_by_position_and_copies_are_read():
    pins = ["top_a", "top_b"] + [f"p{k}" for k in range(16)] + [f"n{k}" for k in range(16)] + ["gnd"]
    text = arrays(msb_pins=pins).replace("xcp23_0 tp bp23 cap_cmim w=1.14u l=1.145u", "xcp23_0 tp bp23 cap_cmim w=1.14u l=1.145u m=2")
    sides = model_params.cap_instances(text, half())
    assert sum(1 for item in sides["p"] if item[1] == 15) == 1
    assert [item[4] for item in sides["p"] if item[1] == 23] == [2]
    assert [item[4] for item in sides["n"] if item[1] == 23] == [1]


def test_garbled_or_incomplete_arrays_fail():
    cases = [
        arrays(drop=("p", 5)),
        arrays(msb_line="X0 tp bn3 cap_cmim l=9.505u w=9.505u"),
        arrays(msb_line="X0 tp bp0 cap_cmim l=9.505u"),
        arrays(msb_line="X0 tp bp0 cap_cmim l={lunit} w=9.505u"),
        arrays(msb_line="X0 tp bp0 cap_cmim l=0 w=9.505u"),
        arrays(lsb_extra="xbad tp bp24 cap_cmim w=1.14u l=1.145u"),
        arrays().replace(".subckt lsb_array", ".subckt lsb_other"),
        "",
    ]
    for text in cases:
        with pytest.raises(ParamsError):
            model_params.cap_instances(text, half())


def test_mismatch_sigma_follows_the_area():
    sigmas = {}
    for size in (MSB, LSB):
        instances = [("x", plate, *size, 1) for plate in range(24)]
        unit = {size: 1.0}
        draws = np.array([model_params.draw_mismatch(instances, unit, seed) for seed in range(3000)])
        sigmas[size] = draws.std()
        assert draws.mean() == pytest.approx(0.0, abs=4 * sigmas[size] / math.sqrt(draws.size))
    assert sigmas[MSB] == pytest.approx(0.01 / math.sqrt(9.505 * 9.505), rel=0.02)
    assert sigmas[LSB] == pytest.approx(0.01 / math.sqrt(1.14 * 1.145), rel=0.02)


def test_separate_instances_draw_apart_and_copies_share_a_draw():
    unit = {LSB: 1.0}
    separate = [("x", 0, *LSB, 1)] * 32
    shared = [("x", 0, *LSB, 32)]
    spread = {name: np.array([model_params.draw_mismatch(items, unit, seed)[0] for seed in range(3000)]).std()
              for name, items in (("separate", separate), ("shared", shared))}
    sigma = 0.01 / math.sqrt(1.14 * 1.145)
    assert spread["separate"] == pytest.approx(sigma * math.sqrt(32), rel=0.04)
    assert spread["shared"] == pytest.approx(sigma * 32, rel=0.04)


def test_draws_repeat_for_a_seed_and_the_halves_differ():
    instances = model_params.cap_instances(arrays(), half())["p"]
    unit = {MSB: 64 * CU, LSB: CU}
    first = model_params.draw_mismatch(instances, unit, 1)
    assert np.array_equal(first, model_params.draw_mismatch(instances, unit, 1))
    seeds = list(model_params.CAP_SEEDS.values())
    assert len(set(seeds)) == len(seeds)
    draws = [model_params.draw_mismatch(instances, unit, seed) for seed in seeds]
    for one in range(len(draws)):
        for other in range(one + 1, len(draws)):
            assert np.abs(draws[one] - draws[other]).max() > 0.1 * np.abs(draws[one]).max()


def fake_library(folder):
    library = folder / "corner.lib"
    library.write_text(".lib mos_tt\n.endl mos_tt\n.LIB mos_tt_mismatch\n.endl\n.lib dio_tt\n.endl\n")
    return library


def test_mismatch_header_swaps_twins_and_sets_the_seed(tmp_path):
    library = fake_library(tmp_path)
    header = f"* tt\n.lib {library} mos_tt\n.lib {library} dio_tt\n.option seed=1 method=gear reltol=1e-4\n.temp 27\n"
    text = model_params.mismatch_header(header, 7)
    assert f".lib {library} mos_tt_mismatch" in text
    assert f".lib {library} dio_tt\n" in text
    assert "seed=1" not in text and text.count("seed=") == 1 and ".option seed=7" in text
    assert "method=gear reltol=1e-4" in text
    with pytest.raises(ParamsError):
        model_params.mismatch_header(f".lib {library} dio_tt\n", 1)
    with pytest.raises(ParamsError):
        model_params.mismatch_header(f".lib {tmp_path / 'none.lib'} mos_tt\n", 1)


def test_measures_must_all_be_there_once_and_numeric():
    names = ["trip_v", "trip_lo"]
    assert model_params.read_measures("x\ntrip_v = 1.5E-3\ntrip_lo = -2e-3\n", names) == {"trip_v": 1.5e-3, "trip_lo": -2e-3}
    for text in ("trip_v = 1e-3\n",
                 "trip_v = \ntrip_lo = 1\n",
                 "trip_v = nan\ntrip_lo = 1\n",
                 "trip_v = 1\ntrip_v = 2\ntrip_lo = 1\n",
                 "Error: unknown subckt: x1 comparator\ntrip_v = 1\ntrip_lo = 1\n",
                 "doAnalyses: TRAN:  Timestep too small\ntrip_v = 1\ntrip_lo = 1\n"):
        with pytest.raises(ParamsError):
            model_params.read_measures(text, names)


def test_worse_side_and_edge_are_taken_in_both_orders():
    assert model_params.input_load({"p": 2e-12, "n": 2.1e-12}, {"p": 60e-15, "n": 60e-15}) == pytest.approx(4.32e-12)
    assert model_params.input_load({"p": 2.1e-12, "n": 2e-12}, {"p": 60e-15, "n": 60e-15}) == pytest.approx(4.32e-12)
    slow = {"settle_before": 0.0, "settle_up_decision": 0.999, "settle_up_final": 1.0,
            "settle_down_decision": 2e-4, "settle_down_final": 0.0}
    assert model_params.settle_residue(slow, 1.0, 1e-6) == pytest.approx((1e-3, 1e-3))
    swapped = dict(slow, settle_up_decision=0.9998, settle_down_decision=1e-3)
    assert model_params.settle_residue(swapped, 1.0, 1e-6) == pytest.approx((1e-3, 1e-3))
    settled = dict(slow, settle_up_decision=1.0, settle_down_decision=0.0)
    assert model_params.settle_residue(settled, 1.0, 1e-6) == (0.0, 1e-6)
    with pytest.raises(ParamsError):
        model_params.settle_residue(dict(slow, settle_up_final=0.5), 1.0, 1e-6)


def test_time_constant_adds_gate_and_source_terms():
    track = {f"level_{k}": k / 8 for k in range(9)} | {f"ron_{k}": 1000.0 * (k + 1) for k in range(9)}
    table = model_params.tau_table(track, 150e-15, 4.4e-12)
    assert table[0] == pytest.approx([0.0, 1000 * 150e-15 + 500 * 4.4e-12])
    assert table[8] == pytest.approx([1.0, 9000 * 150e-15 + 2.2e-9])
    with pytest.raises(ParamsError):
        model_params.tau_table(track | {"ron_3": -5.0}, 150e-15, 4.4e-12)


def corner_environment(folder, netlist_text, header_text):
    (folder / "cells.spice").write_text(netlist_text)
    (folder / "header.spice").write_text(header_text)
    return {"SIGNOFF_CORNER": "tt_1p20V_27C", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "1.0",
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "PATH": os.environ.get("PATH", ""), "PDK_ROOT": os.environ.get("PDK_ROOT", "")}


FIXED = {"trip_v": 2e-3, "trip_lo": 1.99e-3, "trip_hi": 2.01e-3, "vcm_v": 0.5, "noise_uv": 256.0, "integration_ns": 0.3,
         "settle_before": 0.0, "settle_up_decision": 1.0, "settle_up_final": 1.0, "settle_down_decision": 0.0,
         "settle_down_final": 0.0}


def fake_value(name, deck):
    if name in FIXED:
        return FIXED[name]
    if "_vunit" in name:
        index = name.rsplit("unit", 1)[1]
        width, length = re.search(rf"xunit{index} \S+ 0 cap_cmim w=(\S+)u l=(\S+)u", deck).groups()
        return -CU * float(width) * float(length) / (1.14 * 1.145)
    match = re.match(r"top([pn])_v(t[pn]|b[pn])(\d*)$", name)
    if match:
        side, net, plate = match.groups()
        if net == "t" + side:
            return -(sum(WEIGHTS) * CU + 70e-15)
        return WEIGHTS[int(plate)] * CU if net == "b" + side else 0.0
    if name.startswith("track"):
        return -WEIGHTS[int(re.search(r"(\d+)$", name).group(1))] * CU * 1.02
    if name.startswith("first_"):
        return -160e-15
    return 1.0


def fake_runs(garble=None):
    """A stand-in for the simulator that answers every echo of each deck with a plausible value."""
    def run(decks, folder, environ):
        logs = {}
        for name, deck in decks:
            names = re.findall(r'^echo "(\w+) = ', deck, flags=re.M)
            logs[name] = "\n".join(f"{item} = {fake_value(item, deck):.10g}" for item in names)
        track = {f"level_{index}": index / 8 for index in range(9)} | {f"ron_{index}": 3000.0 + 100 * index for index in range(9)}
        logs["track"] = "\n".join([logs["track"]] + [f"{key} = {value:.10g}" for key, value in track.items()])
        if garble:
            logs = garble(logs)
        return logs
    return run


def test_json_has_every_key_and_length(tmp_path, monkeypatch):
    library = fake_library(tmp_path)
    environ = corner_environment(tmp_path, arrays(), f".lib {library} mos_tt\n.option seed=1\n")
    monkeypatch.setattr(model_params, "run_decks", fake_runs())
    for nominal in (False, True):
        out = tmp_path / ("nominal" if nominal else "drawn") / "params.json"
        params = model_params.extract(out, nominal=nominal, environ=environ)
        written = json.loads(out.read_text())
        assert written == params
        assert set(written) == KEYS
        assert written["mismatch"] is not nominal
        assert set(written["estimated"]) <= set(written["notes"])
        for name in "ab":
            half_params = written[name]
            assert set(half_params) == HALF_KEYS
            assert len(half_params["cap_p"]) == 24 and len(half_params["cap_n"]) == 24
            assert half_params["parasitic_p"] == pytest.approx(70e-15)
            assert len(half_params["tau_sample"]) >= 5
            assert all(len(row) == 2 for row in half_params["tau_sample"])
            assert half_params["tau_sample"][0][0] == 0.0 and half_params["tau_sample"][-1][0] == pytest.approx(1.0)
            nominal_caps = np.array(WEIGHTS) * CU
            assert np.allclose(half_params["cap_p"], nominal_caps, rtol=0.05)
            if nominal:
                assert half_params["cap_p"] == pytest.approx(list(nominal_caps), rel=1e-9)
        if nominal:
            assert written["a"] == written["b"]
        else:
            assert written["a"]["cap_p"] != written["b"]["cap_p"]
            assert written["a"]["cap_p"] != written["a"]["cap_n"]


def test_missing_or_garbled_simulation_output_fails(tmp_path, monkeypatch):
    library = fake_library(tmp_path)
    environ = corner_environment(tmp_path, arrays(), f".lib {library} mos_tt\n")

    def drop(logs):
        logs["caps"] = "\n".join(line for line in logs["caps"].splitlines() if "topp_vbp7 " not in line)
        return logs

    def garble(logs):
        logs["track"] = logs["track"].replace("ron_4 = ", "ron_4 = x")
        return logs

    def outside(logs):
        logs["trip_b"] = logs["trip_b"].replace("trip_hi = 0.00201", "trip_hi = 0.04")
        return logs

    def error(logs):
        logs["noise"] += "\nError: unable to find definition of model sg13g2_lv_nmos_psp\n"
        return logs

    for change in (drop, garble, outside, error):
        monkeypatch.setattr(model_params, "run_decks", fake_runs(change))
        with pytest.raises(ParamsError):
            model_params.extract(tmp_path / "out" / "params.json", environ=environ)


def test_missing_inputs_fail(tmp_path):
    library = fake_library(tmp_path)
    environ = corner_environment(tmp_path, arrays(), f".lib {library} mos_tt\n")
    with pytest.raises(ParamsError):
        model_params.extract(tmp_path / "params.json", environ={k: v for k, v in environ.items() if k != "SIGNOFF_VREF"})
    with pytest.raises(ParamsError):
        model_params.extract(tmp_path / "params.json", environ=environ | {"SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    with pytest.raises(ParamsError):
        model_params.extract(tmp_path / "params.json", environ=environ | {"SIGNOFF_TEMP": "warm"})


def test_models_come_from_signoff_or_the_kit_or_fail(tmp_path):
    run = tmp_path / "build" / "signoff" / "probe.sim.params"
    (run / "spice").mkdir(parents=True)
    (run / "spice" / ".spiceinit").write_text("set ng_nomodcheck\nosdi /kit/psp103.osdi\n")
    corner = run / "spec" / "params" / "tt_1p20V_27C"
    corner.mkdir(parents=True)
    assert "osdi /kit/psp103.osdi" in model_params.spiceinit_lines({"SIGNOFF_DIR": str(corner), "PDK_ROOT": str(tmp_path)})
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    (kit / "psp103.osdi").write_text("")
    lines = model_params.spiceinit_lines({"SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": str(tmp_path / "pdk")})
    assert f"osdi {kit / 'psp103.osdi'}" in lines
    with pytest.raises(ParamsError):
        model_params.spiceinit_lines({"SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": str(tmp_path / "none")})


def test_command_exits_non_zero_on_a_garbled_netlist(tmp_path):
    library = fake_library(tmp_path)
    environ = corner_environment(tmp_path, arrays(drop=("n", 3)), f".lib {library} mos_tt\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "params.json")],
                            env=environ, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no capacitor" in result.stderr
    assert not (tmp_path / "params.json").exists()


def test_real_extraction_at_typical(tmp_path, monkeypatch):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = "\n".join([
        "* tt_1p20V_27C",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
        ".param vref=1.0",
    ]) + "\n"
    cells = ["comparator", "msb_array", "lsb_array", "bottom_switch", "top_switch", "driver", "vcm_gen"]
    netlist = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in cells)
    environ = corner_environment(tmp_path, netlist, header)
    monkeypatch.chdir(tmp_path)
    params = model_params.extract("out/params.json", environ=environ)
    assert json.loads((tmp_path / "out" / "params.json").read_text()) == params

    cu = params["a"]["cap_p"][16] / 32
    assert cu == pytest.approx(2.14e-15, rel=0.05)
    for name in "ab":
        half_params = params[name]
        for side in "pn":
            plates = np.array(half_params[f"cap_{side}"]) / cu
            assert plates[:16] == pytest.approx([64] * 16, rel=0.02)
            assert plates[16:] == pytest.approx(WEIGHTS[16:], rel=0.05)
            assert 20e-15 < half_params[f"parasitic_{side}"] < 200e-15
        assert abs(half_params["trip_v"]) < 10e-3
        assert 50e-6 < half_params["noise_v"] < 1e-3
        assert 0 < half_params["settle_residue"] < 1e-3
        taus = [tau for _, tau in half_params["tau_sample"]]
        assert all(1e-9 < tau < 20e-9 for tau in taus)
    assert params["a"]["trip_v"] != params["b"]["trip_v"]
    assert params["vcm"] == pytest.approx(0.5, abs=5e-3)
