"""BERGA beat logic in Icarus"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "berga_logic.sv"
BENCH = ROOT / "tests" / "logic" / "tb_berga_logic.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "tb_berga_logic_reset.sv"
NAIVE = ROOT / "tests" / "logic" / "berga_logic_naive.sv"
UNLOCKED = ROOT / "tests" / "logic" / "berga_logic_unlocked.sv"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/absent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

REVIEW_CASES = {
    "exit_phases": "synchroniser left set on exit",
    "back_to_back": "synchroniser left set on exit",
    "stopped_beat": "old N kept on a stopped beat",
    "sum_of_eight": "no held sum of eight readings",
    "ring_s_stop": "ring S runs through the change-over from AC stress",
    "meas_gaps": "MEAS taken again before header S is back off VDD",
}


def simulate(tmp_path, sources, name):
    binary = tmp_path / f"{name}.vvp"
    print(f"compiling {name}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    print(f"running {name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True,
                            capture_output=True, text=True)
    (tmp_path / f"{name}.log").write_text(result.stdout)
    return result.stdout


def figure(log, name):
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


def case_failures(log):
    return {name: int(count) for name, count in
            re.findall(r"^case (\w+) done, (\d+) failed checks$", log, re.MULTILINE)}


def test_bench_passes(tmp_path):
    log = simulate(tmp_path, [RTL, BENCH], "bench")
    cases = case_failures(log)
    print(cases)
    assert set(cases) >= set(REVIEW_CASES) | {"entry_phases", "break_before_make"}
    assert figure(log, "failures") == 0
    assert figure(log, "unknown_outputs") == 0


def test_reset_leaves_no_unknown_output(tmp_path):
    log = simulate(tmp_path, [RTL, RESET_BENCH], "reset")
    assert figure(log, "checks") > 0
    assert figure(log, "unknown_outputs") == 0


def test_reset_bench_sees_a_register_without_reset(tmp_path):
    source = RTL.read_text()
    line = "      n       <= '0;\n"
    assert source.count(line) == 1
    broken = tmp_path / "berga_logic_no_n_reset.sv"
    broken.write_text(source.replace(line, ""))
    log = simulate(tmp_path, [broken, RESET_BENCH], "reset_broken")
    assert figure(log, "unknown_outputs") == 12


def test_naive_design_fails_each_review_case(tmp_path):
    log = simulate(tmp_path, [NAIVE, BENCH], "naive")
    cases = case_failures(log)
    print(cases)
    for name, fault in REVIEW_CASES.items():
        assert cases[name] > 0, f"{name} did not catch: {fault}"
    assert cases["break_before_make"] == 0
    assert figure(log, "failures") > 0


def test_logic_without_lockout_fails_meas_gaps(tmp_path):
    log = simulate(tmp_path, [UNLOCKED, BENCH], "unlocked")
    cases = case_failures(log)
    print(cases)
    assert cases["meas_gaps"] > 0
    assert "ring outputs opened again before header S's VDD switch was sensed off" in log
    for name in ("entry_phases", "back_to_back", "exit_phases", "stopped_beat", "sum_of_eight", "ring_s_stop"):
        assert cases[name] == 0, f"{name} fails without the lockout too"


def kit_models_for_icarus(tmp_path):
    # Icarus can't read the kit's specify blocks, so they are dropped and
    # each delayed_ net is replaced by its pin.
    text = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.DOTALL)
    text = re.sub(r"^\s*wire delayed_[^;]*;\n", "", text, flags=re.MULTILINE)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    models = tmp_path / "sg13g2_stdcell_functional.v"
    models.write_text(text)
    return [models, KIT_VERILOG / "sg13g2_udp.v"]


def test_synthesised_netlist_passes_bench(tmp_path):
    print("synthesising the logic", flush=True)
    environment = dict(os.environ, LOGIC_DIR=str(tmp_path))
    subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow" / "synth.tcl"), "-l", str(tmp_path / "synth.log")],
                   cwd=ROOT, env=environment, check=True, capture_output=True, text=True)
    netlist = [tmp_path / "berga_logic_synth.v", *kit_models_for_icarus(tmp_path)]
    log = simulate(tmp_path, [*netlist, BENCH], "gates_bench")
    assert figure(log, "failures") == 0
    assert figure(log, "unknown_outputs") == 0
    log = simulate(tmp_path, [*netlist, RESET_BENCH], "gates_reset")
    assert figure(log, "unknown_outputs") == 0
