import pytest

from rosterbias import bench


def point_blocks(control):
    # the lines of each operating point, from its first alterparam to the next
    blocks, lines = [], control.splitlines()
    for line in lines:
        if line.startswith("alterparam vdd="):
            blocks.append([])
        blocks[-1].append(line)
    return blocks


def test_each_point_sets_its_codes_then_its_temperature():
    control = bench.settled_control([(-40, 5, 3, 2.7), (125, 31, 7, 3.6)], [("iout0", "i(vm0)")])
    first, second = point_blocks(control)
    assert first[:6] == ["alterparam vdd=2.7", "alterparam code=5", "alterparam tc=3", "reset",
                         "option temp=-40", "op"]
    assert second[:6] == ["alterparam vdd=3.6", "alterparam code=31", "alterparam tc=7", "reset",
                          "option temp=125", "op"]


def test_each_reading_is_named_by_its_point():
    control = bench.settled_control([(27, 16, 4, 3.3), (27, 17, 4, 3.3)],
                                    [("iout0", "i(vm0)"), ("vsense", "v(rsense)")])
    assert "let iout0_p0 = i(vm0)" in control
    assert "let vsense_p1 = v(rsense)" in control
    assert 'echo "vsense_p1 = $&vsense_p1"' in control


def test_readings_come_back_a_point_each(tmp_path, monkeypatch):
    log = "iout0_p0 = 1e-05\nvsense_p0 = 0.14\niout0_p1 = 2e-05\nvsense_p1 = 0.15\n"
    monkeypatch.setattr(bench, "run_ngspice", lambda deck, folder, stem: log)
    env = {"SIGNOFF_HEADER": tmp_path / "h", "SIGNOFF_NETLIST": tmp_path / "n", "SIGNOFF_DIR": tmp_path}
    (tmp_path / "n").write_text("* empty\n")
    values = bench.settled_run(env, "stem", "title", [(27, 16, 4, 3.3), (27, 17, 4, 3.3)],
                               [("iout0", "i(vm0)"), ("vsense", "v(rsense)")])
    assert values == [[1e-05, 0.14], [2e-05, 0.15]]


def test_running_state_for_blocks_at_the_top_level():
    assert "v(xdut.xcore.gn)" in bench.running_state()
    state = bench.running_state("")
    assert "v(xcore.gn)" in state and "xdut." not in state


def test_settled_deck_starts_from_the_running_state(tmp_path):
    (tmp_path / "n").write_text("* empty\n")
    deck = bench.settled_deck(tmp_path / "h", tmp_path / "n", bench.TOP, [(27, 16, 4, 3.3)], bench.OUTPUTS)
    assert ".nodeset v(xdut.pg)" in deck
    assert "VSUP sup 0 dc {vdd}" in deck
    assert bench.SHUNT in deck


@pytest.mark.parametrize("number, text", [(-40, "m40"), (0, "0"), (125, "125"), (2.7, "2p7"), (3.6, "3p6")])
def test_labels(number, text):
    assert bench.label(number) == text
