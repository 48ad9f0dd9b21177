import pytest

from bench import net_caps

NETLIST = """* demux, extracted by Magic
.subckt demux ck ckb q vss
Cw0 ck ckb 2e-15
Cw1 ck vss 5e-15
Cw2 ckb vss 1.5f
Cw3 q vss 3e-15
Cw4 q ck 0.5f
xm1 q ck vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends demux
"""


def write(tmp_path, text):
    path = tmp_path / "x.spice"
    path.write_text(text)
    return str(path)


def test_values_with_suffix_and_exponent():
    assert net_caps.value("1.5f") == pytest.approx(1.5e-15)
    assert net_caps.value("2e-15") == pytest.approx(2e-15)
    assert net_caps.value("3p") == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        net_caps.value("1meg")
    with pytest.raises(ValueError):
        net_caps.value("abc")


def test_each_net_carries_its_ground_and_every_coupling(tmp_path):
    total, ground, partners = net_caps.per_net(net_caps.read(write(tmp_path, NETLIST)))
    assert total["ck"] == pytest.approx(7.5e-15)      # 2 to ckb, 5 to ground, 0.5 to q
    assert ground["ck"] == pytest.approx(5e-15)
    assert total["ckb"] == pytest.approx(3.5e-15)
    assert total["q"] == pytest.approx(3.5e-15)
    assert partners["ck"]["ckb"] == pytest.approx(2e-15)
    assert "vss" not in total


def test_order_of_a_capacitor_nets_does_not_matter(tmp_path):
    swapped = NETLIST.replace("Cw0 ck ckb", "Cw0 ckb ck").replace("Cw1 ck vss", "Cw1 vss ck")
    first = net_caps.per_net(net_caps.read(write(tmp_path, NETLIST)))[0]
    second = net_caps.per_net(net_caps.read(write(tmp_path, swapped)))[0]
    assert dict(first) == pytest.approx(dict(second))


def test_print_lists_largest_first_and_the_wiring(tmp_path, capsys):
    assert net_caps.main([write(tmp_path, NETLIST)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[0] == "ck"
    assert lines[-1] == "wiring_fF = 12.00"


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(OSError):
        net_caps.read(str(tmp_path / "none.spice"))
    with pytest.raises(ValueError):
        net_caps.read(write(tmp_path, "Cw0 ck ckb\n"))
    with pytest.raises(ValueError):
        net_caps.read(write(tmp_path, "Cw0 ck ckb two\n"))
    with pytest.raises(ValueError):
        net_caps.read(write(tmp_path, "xm1 q ck vss vss sg13_lv_nmos\n"))
