"""Measure-mode supply current of the synthesised logic as kit-cell transistors."""

from pathlib import Path

from berga import measure, sim

GATES = "build/logic/berga_logic_gates.sp"

# PC_I rises this many reference cycles after the clock starts, once the synchroniser, 8 cycles of blanking
# and the vote have passed.
FIRST_BEAT = 16

STIMULUS = """
* logic supply and input drivers
* the input buffers run from their own source, so only the logic's current is read
vlogic vdd_logic 0 {vdd}
vdrive vdd_drive 0 {vdd}

* controller and comparator levels
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
vmeas meas_src 0 pwl(0 0 5n 0 5.1n {vdd})
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p {half} {period})
vpc_i pc_i_src 0 pulse(0 {vdd} {beat_start} 50p 50p {beat_half} {beat_period})
vpc_q pc_q_src 0 pulse(0 {vdd} {quarter_start} 50p 50p {beat_half} {beat_period})
rrst rst_src rst_drive 1k
rmeas meas_src meas_drive 1k
rclk clk_src clk_drive 1k
rpc_i pc_i_src pc_i_drive 1k
rpc_q pc_q_src pc_q_drive 1k

* buffer every input as the macro does
xb_rst rst_n rst_drive vdd_drive 0 sg13g2_buf_1
xb_en en vdd_drive vdd_drive 0 sg13g2_buf_1
xb_meas meas meas_drive vdd_drive 0 sg13g2_buf_1
xb_ac ac 0 vdd_drive 0 sg13g2_buf_1
xb_clk clk_ref clk_drive vdd_drive 0 sg13g2_buf_1
xb_pc_i pc_i pc_i_drive vdd_drive 0 sg13g2_buf_1
xb_pc_q pc_q pc_q_drive vdd_drive 0 sg13g2_buf_1

* header senses in measure mode
* VSTR switch off, VDD switches on, clamps off
xb_strb strb_s vdd_drive vdd_drive 0 sg13g2_buf_1
xb_nomb_s nomb_s 0 vdd_drive 0 sg13g2_buf_1
xb_zero_s zero_s 0 vdd_drive 0 sg13g2_buf_1
xb_nomb_r nomb_r 0 vdd_drive 0 sg13g2_buf_1
xb_zero_r zero_r 0 vdd_drive 0 sg13g2_buf_1

xlogic clk_ref rst_n en meas ac pc_i pc_q strb_s nomb_s zero_s nomb_r zero_r
+ str_s_on nom_s_on zero_s_on nom_r_on zero_r_on ring_en_s ring_en_r ring_oen meas_act detect
+ n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 n_valid n_ovf
+ s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 n_done vdd_logic 0 berga_logic

* output loads
* each output drives a kit buffer or about 10 fF of wire, as in the macro
cl_out1 str_s_on 0 5f
cl_out2 nom_s_on 0 5f
cl_out3 zero_s_on 0 5f
cl_out4 nom_r_on 0 5f
cl_out5 zero_r_on 0 5f
cl_out6 ring_en_s 0 5f
cl_out7 ring_en_r 0 5f
cl_out8 ring_oen 0 5f
cl_out9 meas_act 0 10f
cl_out10 detect 0 10f
"""


def header_of(run_deck):
    """The model, seed, temperature and parameter lines of a sign-off run deck, up to its cells."""
    path = Path(run_deck)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no run deck to take the corner's models from")
    lines = path.read_text().split("\n")
    if ".include cells.spice" not in lines:
        raise measure.MeasureError(f"{path}: no '.include cells.spice' line, so the corner's part can't be told apart")
    header = lines[1:lines.index(".include cells.spice")]
    if not any(line.startswith(".lib ") for line in header) or not any(line.startswith(".temp ") for line in header):
        raise measure.MeasureError(f"{path}: no model library or temperature before the cells")
    return "\n".join(header)


def logic_current(folder, header, vdd, f_ref, count):
    """Mean VDD current of the logic over one beat of `count` reference cycles, in A."""
    if f_ref <= 0 or count < 2:
        raise measure.MeasureError(f"no beat to clock the logic with (f_ref {f_ref:g} Hz, N {count})")
    gates = sim.ROOT / GATES
    if not gates.is_file():
        raise measure.MeasureError(f"{gates} is missing: run make logic")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / f_ref
    beat_start = 10e-9 + (FIRST_BEAT + 0.5) * period
    start, stop = beat_start + 4 * period, beat_start + (4 + count) * period
    values = {"vdd": f"{vdd:g}", "period": f"{period:.6g}", "half": f"{period / 2 - 50e-12:.6g}",
              "beat_start": f"{beat_start:.6g}", "beat_period": f"{count * period:.6g}",
              "beat_half": f"{count * period / 2 - 50e-12:.6g}", "quarter_start": f"{beat_start + count * period / 4:.6g}"}
    parts = ["BERGA logic current in measure mode", header,
             f'.include "{sim.KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"', f'.include "{gates}"',
             STIMULUS.format(**values), ".options method=gear reltol=1e-3",
             # A 100 ps step cap stopped one synthesised netlist with "timestep too small" on the clock input.
             f".tran 20p {stop + period:.6g} 0 50p uic",
             f".meas tran i_logic avg i(vlogic) from={start:.6g} to={stop:.6g}",
             f".meas tran detect_max max v(detect) from={start:.6g} to={stop + period:.6g}", ".end"]
    deck = folder / "logic.sp"
    deck.write_text("\n".join(parts) + "\n")
    found = sim.values(sim.run_batch(deck, folder / "logic.log"))
    if "i_logic" not in found or "detect_max" not in found:
        raise measure.MeasureError(f"the logic deck printed no current or no DETECT level; see {folder / 'logic.log'}")
    if found["detect_max"] < vdd / 2:
        raise measure.MeasureError("the logic never stored a reading in its window, so it was not measuring")
    return -found["i_logic"]
