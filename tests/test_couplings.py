"""The coupling report reads capacitor values with their units and sums parallel capacitors"""

from sadie import couplings


def test_sums_parallel_capacitors_and_reads_units(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(
        "* test netlist\n"
        ".subckt core pd ib_ctia vssa\n"
        "X0 ib_ctia pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5\n"
        "C0 pd ib_ctia 1.5f\n"
        "C1 ib_ctia pd 0.5e-15\n"
        "C2 ib_ctia vssa 3p\n"
        ".ends\n"
    )
    pairs, nets = couplings.couplings(netlist)
    assert abs(pairs[("ib_ctia", "pd")] - 2.0e-15) < 1e-21
    assert abs(pairs[("ib_ctia", "vssa")] - 3.0e-12) < 1e-18
    assert {"pd", "ib_ctia", "vssa"} <= nets


def test_missing_net_is_an_error(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* empty\n.subckt core a b\nC0 a b 1f\n.ends\n")
    assert couplings.main([str(netlist)]) == 1
    assert "nets not in" in capsys.readouterr().err
