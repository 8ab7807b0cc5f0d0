"""ngspice decks of the whole macro, run by the command benches and by make."""

import os
import re
import subprocess
from pathlib import Path

from berga import wire_loads

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
LEAVES = ["berga_ring", "berga_trim", "berga_header", "berga_lshift", "berga_pcomp", "berga_delay", "berga_sense", "berga_sense_n", "berga_sense_vstr", "berga_vddlow"]
CORE = "spice/berga_core.sp"
CORE_PATH = "xdut.xmacro.xcore"
MACRO = ["spice/berga.sp", "bench/berga_logic_cosim.sp", "bench/berga_dut.sp", "bench/readings_stop.sp"]
COSIM = "build/logic/berga_logic.vvp"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                    r"Unable to open|Too (few|many) parameters for subcircuit|Undefined parameter", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or printed something that voids its results."""


def typical_header():
    """Model lines, temperature and parameters of the typical corner, for runs outside the sign-off tool."""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".lib {MODELS}/cornerMOShv.lib mos_tt",
             f".lib {MODELS}/cornerCAP.lib cap_typ", f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerHBT.lib hbt_typ", f".lib {MODELS}/cornerDIO.lib dio_tt",
             ".option seed=1", ".temp 27", ".param vdd=1.2", ".param vstress=1.5"]
    return "\n".join(lines) + "\n"


def environment(folder):
    """ngspice's environment: the sign-off tool's start-up file where it gave one, else our own."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
        lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env.setdefault("PDK", "ihp-sg13g2")
    return env


def project_text(name, folder):
    """A project file as a deck takes it, with the co-simulation's compiled logic linked into the run folder.

    ngspice lowers the case of a d_cosim path, so the path it sees is a short lower-case link.
    """
    text = (ROOT / name).read_text()
    if "$ROOT" in text:
        compiled = ROOT / COSIM
        if not compiled.is_file():
            raise SimulationError(f"{compiled} is missing: run make logic")
        link = folder / "berga_logic.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(compiled)
        text = text.replace(f"$ROOT/{COSIM}", "./berga_logic.vvp")
        if "$ROOT" in text:
            raise SimulationError(f"{name} names $ROOT for something other than {COSIM}")
    return text


def defines(text, cell):
    """Whether a netlist's text holds a subcircuit of that name."""
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s", text) is not None


def core_source(netlist=None, core=None):
    """The text of the berga_core that macro_deck takes for these arguments."""
    if netlist:
        text = Path(netlist).read_text(errors="replace")
        if defines(text, "berga_core"):
            return text
    return Path(core).read_text() if core else (ROOT / CORE).read_text()


def ring_s_node(node, netlist=None, core=None, path=CORE_PATH):
    """A node of ring S below the core instance at path, in the schematic's hierarchy or the extracted layout's flat names."""
    text = core_source(netlist, core)
    flat = re.search(r"(?im)^\s*xring_s\s", text) is None
    return f"{path}.xring_s{'_' if flat else '.'}{node}"


def macro_deck(folder, title, stimulus, control="", header=None, netlist=None, extra="", core=None):
    """A deck of the whole macro: models, leaf cells, core, macro, logic, then the bench's own lines.

    The core comes from the sign-off tool's netlist where it holds one (the extracted layout), else
    from the netlist file named by core, else from its schematic.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = [title]
    parts.append(f'.include "{header}"' if header else typical_header())
    if netlist:
        parts.append(f'.include "{netlist}"')
        has_core = defines(Path(netlist).read_text(errors="replace"), "berga_core")
    else:
        parts.append(f'.include "{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"')
        parts += [(ROOT / "spice" / f"{leaf}.sp").read_text() for leaf in LEAVES]
        has_core = False
    if core:
        if has_core:
            raise SimulationError(f"the netlist {netlist} already holds berga_core, so {core} can't replace it")
        parts.append(Path(core).read_text())
    elif not has_core:
        parts.append((ROOT / CORE).read_text())
        parts += wire_loads.lines(CORE_PATH)
    parts += [project_text(name, folder) for name in MACRO]
    parts += [extra, stimulus, ".options method=gear reltol=1e-3", control, ".end"]
    path = folder / "deck.sp"
    path.write_text("\n".join(parts) + "\n")
    return path


def check(text, where):
    found = ERRORS.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0]
        raise SimulationError(f"ngspice failed in {where}: {line.strip()}")


class Session:
    """One ngspice process in pipe mode, so that one mismatch sample serves a whole search."""

    MARK = "@@berga-done"

    def __init__(self, deck, log):
        self.deck, self.log = Path(deck), open(log, "w")
        folder = self.deck.parent
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", self.deck.name], cwd=folder, env=environment(folder),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def command(self, *lines):
        """Send lines, and return what ngspice printed until it took them all."""
        for line in (*lines, f"echo {self.MARK}"):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SimulationError(f"ngspice ended during: {'; '.join(lines)}")
            if line.strip() == self.MARK:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        check(text, "; ".join(lines))
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            try:
                self.process.wait(60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def values(text):
    """name = number lines of an ngspice output."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def run_batch(deck, log):
    """Run a deck in batch mode in its own folder; any error voids it."""
    deck, folder = Path(deck), Path(deck).parent
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=environment(folder),
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(done.stdout)
    check(done.stdout, deck.name)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck.name}; see {log}")
    return done.stdout
