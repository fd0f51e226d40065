"""Specification tests."""

import copy
import tomllib

import pytest
import yaml

from arimul import cli, spec
from arimul.errors import InputError


@pytest.fixture
def good(root):
    return yaml.safe_load((root / "specs/ldo.yaml").read_text())


def test_default_spec_loads(root):
    s = spec.load(root / "specs/ldo.yaml")
    assert s["kit"] == "sky130A" and s["output"]["v"] == 1.0


def test_limits_equal_the_locked_table(root, good):
    locked = tomllib.loads((root / "signoff/ldo.limits.toml").read_text())
    rows = {r["name"]: {k: v for k, v in r.items() if k not in ("name", "about")} for r in locked["spec"]}
    assert good["limits"] == rows
    corners = [{k: v for k, v in c.items() if k != "params"} | c.get("params", {}) for c in locked["corner"]]
    assert good["corners"] == corners


def refused(data, field, word, tmp_path):
    path = tmp_path / "bad.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(InputError) as e:
        spec.load(path)
    assert e.value.path == str(path) and e.value.field == field and word in e.value.reason
    return e.value


def test_unknown_key(good, tmp_path):
    good["load"]["max_ma"] = 5
    refused(good, "load.max_ma", "unknown key", tmp_path)


def test_missing_field(good, tmp_path):
    del good["reference"]["v"]
    refused(good, "reference.v", "missing field", tmp_path)


def test_wrong_type(good, tmp_path):
    good["input"]["min_v"] = "1.2 V"
    refused(good, "input.min_v", "expected a number", tmp_path)


def test_inverted_input_range(good, tmp_path):
    good["input"]["min_v"], good["input"]["max_v"] = 1.8, 1.2
    refused(good, "input.min_v", "inverted range", tmp_path)


def test_inverted_load_range(good, tmp_path):
    good["load"]["min_a"], good["load"]["max_a"] = 5e-3, 10e-6
    refused(good, "load.min_a", "inverted range", tmp_path)


def test_inverted_limit_row(good, tmp_path):
    good["limits"]["iq"]["min"] = 11
    refused(good, "limits.iq.min", "inverted range", tmp_path)


def test_kit_not_on_this_machine(good, tmp_path):
    good["kit"] = "nokit"
    refused(good, "kit", "not on this machine", tmp_path)


def test_device_not_in_kit(good, tmp_path):
    good["devices"]["follower"] = "nokit_nfet_native"
    refused(good, "devices.follower", "not in kit", tmp_path)


def test_corner_with_res_but_no_cap(good, tmp_path):
    del good["corners"][1]["cap"]
    refused(good, "corners[1].res", "both or neither", tmp_path)


def test_garbled_yaml(tmp_path):
    path = tmp_path / "bad.yaml"
    path.write_text("block: ldo\n  kit: [sky130A\n")
    with pytest.raises(InputError) as e:
        spec.load(path)
    assert e.value.field == "(file)" and "not valid YAML" in e.value.reason


def test_missing_file(tmp_path):
    with pytest.raises(InputError) as e:
        spec.load(tmp_path / "none.yaml")
    assert "cannot be read" in e.value.reason


def test_cli_refuses_with_status_2_and_writes_nothing(good, tmp_path, root, capsys):
    bad = copy.deepcopy(good)
    bad["kit"] = "nokit"
    path = tmp_path / "nokit.yaml"
    path.write_text(yaml.safe_dump(bad))
    out = tmp_path / "out"
    assert cli.main(["render", "--spec", str(path), "--sizing", str(root / "designs/ldo.sizing.yaml"),
                     "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert str(path) in err and "kit" in err and "nokit" in err
    assert not out.exists()
