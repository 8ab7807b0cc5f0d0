# Flattening the macro's devices, and the worst lv gate voltage
import pytest

from berga import measure, netlist, oxide, sim

DECK = """BERGA flattening case
.subckt inverter A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=2u
+ l=0.13u
.ends
.subckt ring_like VVDD VSS EN
xnand n0 EN VSS VSS sg13_lv_nmos w=1u l=0.26u
xinv n0 n1 VVDD VSS inverter
.ends
* a comment line
xdut.unused 0 0 0 0 sg13_hv_nmos w=1u l=0.45u
xbuf a b vdd 0 inverter
xring vstr 0 en ring_like
"""


def write(tmp_path, text=DECK):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_flattened_names(tmp_path):
    print("flattening a two-level deck")
    found = {device[0]: device for device in netlist.devices(netlist.read_deck(write(tmp_path)))}
    assert found["xbuf.xp"] == ("xbuf.xp", "sg13_lv_pmos", "b", "a", "vdd", "vdd")
    assert found["xring.xinv.xn"] == ("xring.xinv.xn", "sg13_lv_nmos", "xring.n1", "xring.n0", "0", "0")
    assert found["xring.xnand"][3] == "en"
    assert len(found) == 6


def test_includes_are_followed(tmp_path):
    (tmp_path / "cells.sp").write_text(DECK.split("* a comment line")[0].split("\n", 1)[1])
    deck = write(tmp_path, 'top\n.include "cells.sp"\nxbuf a b vdd 0 inverter\n')
    assert len(netlist.devices(netlist.read_deck(deck))) == 2


def test_wrong_port_count_fails(tmp_path):
    deck = write(tmp_path, DECK + "xbad a b inverter\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(netlist.read_deck(deck))


def test_unclosed_subcircuit_fails(tmp_path):
    deck = write(tmp_path, DECK.replace(".ends\n.subckt ring_like", ".subckt ring_like"))
    with pytest.raises(netlist.NetlistError):
        netlist.devices(netlist.read_deck(deck))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read_deck(tmp_path / "absent.sp")


def test_ring_s_is_left_out():
    devices = [(oxide.RING_S + "xs1.xn", "sg13_lv_nmos", "d", "g", "s", "0"),
               ("xdut.xmacro.xcore.xcomp_i.xin_p", "sg13_lv_nmos", "xp", "out_s", "tail", "0"),
               ("xdut.xmacro.xls.xpull", "sg13_hv_nmos", "h", "in", "0", "0")]
    assert set(oxide.pairs(devices)) == {("out_s", "xp"), ("out_s", "tail")}


def test_ring_s_of_the_extracted_core_is_left_out():
    core = oxide.CORE
    devices = [(core + "x1", "sg13_lv_nmos", "0", core + "tap_s", core + "xring_s_n8", "0"),
               (core + "x2", "sg13_lv_pmos", core + "out_s", core + "xring_s_t2", "xdut.xmacro.vvdd_s", "xdut.xmacro.vvdd_s"),
               (core + "x3", "sg13_lv_nmos", core + "xcomp_i_xp", core + "out_s", core + "xcomp_i_tail", "0"),
               (core + "x4", "sg13_lv_nmos", "0", "xdut.xmacro.hold_s", core + "xtrim_s_bot4", "0"),
               (core + "x5", "sg13_lv_nmos", core + "xring_r_n8", core + "tap_r", "0", "0")]
    found = oxide.pairs(devices)
    assert set(found.values()) == {core + "x3", core + "x4", core + "x5"}
    assert (core + "out_s", core + "xcomp_i_xp") in found


def test_worst_pair_in_both_orders():
    found = {("a", "b"): "first", ("c", "0"): "second"}
    assert oxide.worst(found, {"ox0": 1.5, "ox1": 1.1})[:2] == (1.5, "first")
    assert oxide.worst(found, {"ox0": 1.1, "ox1": 1.5})[:2] == (1.5, "second")


def test_missing_value_fails():
    with pytest.raises(measure.MeasureError):
        oxide.worst({("a", "b"): "first", ("c", "d"): "second"}, {"ox0": 1.0})


def test_measure_lines_name_ground_once():
    lines = oxide.measures({("a", "0"): "x", ("0", "b"): "y", ("a", "b"): "z"})
    assert "abs(v(a))" in lines[0] and "abs(v(b))" in lines[2] and "abs(v(a)-v(b))" in lines[4]
    assert lines[1].startswith(".meas tran ox0 max v(ox0_watch)")


def test_vdd_gates_are_those_of_devices_on_the_rails():
    core = oxide.CORE
    devices = [("xdut.xmacro.xbuf_clk.xn", "sg13_lv_nmos", "xdut.xmacro.xbuf_clk.mid", "xdut.xmacro.out_r", "0", "0"),
               ("xdut.xmacro.xsense.xp", "sg13_hv_pmos", "xdut.xmacro.sense", "xdut.xmacro.strb_s", "vdd", "vdd"),
               ("xdut.xmacro.xls.xout_p", "sg13_hv_pmos", "xdut.xmacro.strb_s", "xdut.xmacro.xls.hold_b", "vstr", "vstr"),
               (core + "xring_r.xs1.xn", "sg13_lv_nmos", core + "xring_r.n1", core + "xring_r.n0", "0", "0"),
               (core + "x7", "sg13_lv_nmos", "0", core + "xring_r_n3", core + "xring_r_n4", "0"),
               (core + "x10", "sg13_lv_nmos", "xdut.xmacro.out_r", core + "xring_r_t2", "0", "0"),
               (core + "x8", "sg13_lv_nmos", core + "xcomp_i_xp", core + "out_s", core + "xcomp_i_tail", "0"),
               ("xdut.xmacro.xtie", "sg13_lv_nmos", "0", "vdd", "0", "0"),
               (core + "x9", "sg13_lv_nmos", core + "xtrim_s_bot0", "xdut.xmacro.hold_s", "0", "0")]
    gates = oxide.vdd_gates(devices)
    assert gates == {"xdut.xmacro.out_r": "xdut.xmacro.xbuf_clk.xn", "xdut.xmacro.strb_s": "xdut.xmacro.xsense.xp"}


def test_vdd_gates_without_any_fail():
    with pytest.raises(measure.MeasureError):
        oxide.vdd_gates([("xdut.xmacro.xls.xout_p", "sg13_hv_pmos", "a", "b", "vstr", "vstr")])


def test_float_measure_takes_the_nearest_rail():
    lines = oxide.float_measures({"xdut.xmacro.out_r": "x"})
    assert lines[0] == ("bfl0 fl0_watch 0 v=min(min(abs(v(xdut.xmacro.out_r)),abs(v(vdd)-v(xdut.xmacro.out_r))),"
                        "abs(v(vstr)-v(xdut.xmacro.out_r)))")
    assert lines[1] == ".meas tran fl0 max v(fl0_watch) from=3e-08 to=2.45e-07"


def test_worst_float_in_both_orders():
    gates = {"a": "first", "b": "second"}
    assert oxide.worst_float(gates, {"fl0": 0.45, "fl1": 0.002}) == (0.45, "a", "first")
    assert oxide.worst_float(gates, {"fl0": 0.002, "fl1": 0.45}) == (0.45, "b", "second")


def test_worst_float_missing_value_fails():
    with pytest.raises(measure.MeasureError):
        oxide.worst_float({"a": "first", "b": "second"}, {"fl0": 0.1, "fl2": 0.2})


def test_float_measure_known_answers(tmp_path):
    print("measuring three gate levels in ngspice")
    gates = {"low": "a", "high": "b", "stress": "c", "late": "d"}
    deck = tmp_path / "float.sp"
    deck.write_text("\n".join([
        "float known answers",
        "vvdd vdd 0 1.2", "vvstr vstr 0 1.5",
        "vlow low 0 0.25", "vhigh high 0 1.1", "vstress stress 0 1.45",
        # 0.6 V only after DC stress, so the window must leave it out
        "vlate late 0 pwl(0 0.01 246n 0.01 247n 0.6)",
        *oxide.float_measures(gates),
        ".control", "set num_threads=1", "tran 1n 260n", ".endc", ".end", ""]))
    values = sim.values(sim.run_batch(deck, tmp_path / "float.log"))
    distance, gate, path = oxide.worst_float(gates, values)
    assert (gate, path) == ("low", "a")
    assert distance == pytest.approx(0.25, abs=1e-3)
    assert values["fl1"] == pytest.approx(0.1, abs=1e-3)
    assert values["fl2"] == pytest.approx(0.05, abs=1e-3)
    assert values["fl3"] == pytest.approx(0.01, abs=1e-3)


def test_held_outputs_name_every_ring_r_output():
    names = {name.split(".")[-1] for name in oxide.HELD_OUTPUTS}
    assert names == {"out_r", "outb_r", "outq_r", "outqb_r"}
    lines = oxide.held_measures(["xdut.xmacro.out_r"])
    assert lines[0] == "bho0 ho0_watch 0 v=abs(v(xdut.xmacro.out_r))*v(settled)"
    assert lines[1] == ".meas tran ho0 max v(ho0_watch) from=3e-08 to=4.5e-07"


def test_worst_held_in_both_orders():
    assert oxide.worst_held(["a", "b"], {"ho0": 0.3, "ho1": 0.001}) == (0.3, "a")
    assert oxide.worst_held(["a", "b"], {"ho0": 0.001, "ho1": 0.3}) == (0.3, "b")


def test_worst_held_missing_value_fails():
    with pytest.raises(measure.MeasureError):
        oxide.worst_held(["a", "b"], {"ho1": 0.1})


def test_held_measure_known_answers(tmp_path):
    print("measuring two held levels in ngspice, outside and across a mode change")
    nets = ["held", "dip", "change"]
    deck = tmp_path / "held.sp"
    deck.write_text("\n".join([
        "held known answers",
        "vsettled settled 0 pwl(0 0 30n 0 30.1n 1 245n 1 245.1n 0 280n 0 280.1n 1)",
        "vheld held 0 0.002",
        "vdip dip 0 pwl(0 0 300n 0 301n -0.04 302n 0)",
        # 0.5 V only while the modes change over, so the settled window must leave it out
        "vchange change 0 pwl(0 0 250n 0 251n 0.5 260n 0.5 261n 0.003)",
        *oxide.held_measures(nets),
        ".control", "set num_threads=1", "tran 0.2n 450n", ".endc", ".end", ""]))
    values = sim.values(sim.run_batch(deck, tmp_path / "held.log"))
    held, net = oxide.worst_held(nets, values)
    assert net == "dip"
    assert held == pytest.approx(0.04, abs=1e-3)
    assert values["ho0"] == pytest.approx(0.002, abs=1e-4)
    assert values["ho2"] == pytest.approx(0.003, abs=1e-4)
