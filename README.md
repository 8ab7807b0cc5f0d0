# BERGA

BERGA is an aging monitor macro for the digital controller of a power-management chip in IHP SG13G2. It counts the beat between a stressed ring oscillator and a matched, power-gated reference ring. The count N of reference cycles in one beat period is trimmed in production to about 32, where one count stands for about 0.1 % of lost speed, and it grows as the stressed ring slows.

Both rings are 15-stage sg13_lv rings (a NAND enable and 14 inverters of 1.15/2.3 um at L = 0.26 um) with a 4.1 by 6.35 um cap_cmim (about 40 fF, the area of a 5.1 um square) on every node, and they run at about 118 MHz on the drawn core, together drawing about 0.35 mA. Ring R's tap also carries a fixed offset of four bank units, so that N = 32 falls near the middle of the bank (code 16 at tt). In stress the stressed ring sits on the stress rail VSTR, stopped (DC stress) or running (AC stress), and the reference ring is unpowered. In measure mode both run from VDD. A 5-bit binary-weighted MIM bank slows the reference ring, a current-starved delay chain delays its output, and that delayed clock drives two precharged StrongARM comparators that sample the stressed ring. The beat logic cleans the comparator output with a 5-sample majority vote and stores the reference count of each beat as N.

The header switches are hv devices whose wells sit on VSTR, and their level shifters run from VSTR. Each ring's enable and output enable come from shifters whose output stage runs on that ring's own virtual supply, so nothing but VVDD is in a ring's path, and the ring outputs sit at 0 V outside measure mode. Ring R's outputs are also held at VSS from VDD while ring R is off: OUT_R, which drives the CLK_REF buffer and the delay chain, in the macro, and the three that reach only the dummy comparators inside the core (port CLOSE_R). The logic senses every header switch against its own source rail, so it reads a switch as off only once the switch's gate drive is below the hv threshold: the VDD switches and the clamps through hv inverters on VDD, and header S's VSTR switch through a replica PMOS on VSTR followed by an hv inverter on VDD. A VDD-absent detector on VSTR holds every shifter off while VDD is down.

```
 VSTR ──┬─────────────────────────┐
 VDD  ──┼──┬──────────────────────┼──────────────────────────────────────────────┐
        │  │  wells and shifters on VSTR                                         │
 mode ──┴─►[level shifters]─►[header S]─VVDD_S─►[ring S]─OUT_S, OUTQ_S──►[comparators I, Q]─PC_I, PC_Q─►[beat logic]─► N, flags
           │               │                    │ tap                    ▲ CLKD                          ▲ CLK_REF
           │               │             [trim bank S, code 0]           │                               │
           └──────────────►[header R]─VVDD_R─►[ring R]─OUT_R──────────┬─►[delay chain]                   │
                                              │ tap                   └──────────────────────────────────┘
                                        [trim bank R]◄─ TRIM[4:0]
```

### Supply conditions

VSTR must stay at or above VDD - 0.12 V at all times, during power-up and power-down too, because the header wells sit on VSTR. The specification's ranges (VDD 1.08 to 1.32 V, VSTR 1.2 to 1.5 V) keep to this. Bring VSTR up no later than VDD. While VDD is absent the macro holds both virtual supplies at 0 V.

### Mode changes

Change modes with EN, MEAS and AC while the supplies are within their ranges. MEAS starts ring R at once, and header S moves to VDD on the first CLK_REF edges that take the request. Ring S stops while its header changes over, and a measurement starts once both rings run from VDD. When MEAS falls, header S returns to its stress switch while ring R keeps running, and the logic takes no new MEAS until header S's VDD switch is sensed off again. You can therefore raise MEAS again at any time after it falls: a measurement requested during the return waits for it and then starts from a stopped ring S. A MEAS pulse that ends before ring R's first CLK_REF edge is ignored.

## Results

The tables are the sign-off tool's specification tables (spec/table.md) from the full `signoff run` of each configuration, made in a clean clone by `.ci/run` on 2026-12-25, the CI run of commit 8769dcc (46 min 16 s on 8 cores). The macro's configuration (signoff/berga.toml) takes berga_core from its extracted layout and every other block from its schematic, and ended SIGNOFF OPEN. Its rows that are missed or not measured are in `signoff/pending` with their reasons: the model, logic and flow rows are not built yet, lv_gate_stress reads 1.3204 to 1.3205 V against 1.32 V after three attempts, and standby_hot is a stretch row. "met on the schematic" is the tool's wording for a row whose run had any schematic block in it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| N read by the macro against f_ref/(f_stress - f_ref) of the same run, typical corner | at most 1 | 0.31009 | counts | tt | 0.31009 | 0.31009 | met on the schematic |
| N read by the macro against f_ref/(f_stress - f_ref) of the same run, every corner | at most 1 | 0.31009 | counts | tt | 0.18691 | 0.31009 | met on the schematic |
| From measure mode entered out of DC stress to both rings oscillating rail to rail | at most 100 | 63.507 | ns | slow_cold | 38.677 | 63.507 | met on the schematic |
| N after the production trim, confirmed on the whole macro, typical corner | at least 28, at most 36 | 32 | counts | tt | 32 | 32 | met on the schematic |
| N with the typical trim code held | at least 20, at most 48 | 29 | counts | slow_cold | 29 | 34 | met on the schematic |
| N after the production trim, every fixed-seed mismatch sample | at least 28, at most 36 | 33 | counts | tt sample 3 | 31 | 33 | met on the schematic |
| N after a 0.5 % emulated slow-down against 1/(1/N0 - s), s from a single-ring transient | at most 10 | 1.0509 | % | tt | 0.37531 | 1.0509 | met on the schematic |
| DC-stress standby current at a 1.5 V stress rail, typical corner, 27 C | at most 80 | 52.228 | nA | tt vstress=1.5 | 52.228 | 52.228 | met on the schematic |
| DC-stress standby current at a 1.5 V stress rail and 125 C | at most 1000 | 8030.4 | nA | fast_hot temp=125 vstress=1.5 | 245.37 | 8030.4 | missed on the schematic (stretch) |
| Measure-mode supply current of the whole macro, its logic included as kit-cell transistors, typical corner, 27 C | at most 0.8 | 0.56709 | mA | tt | 0.56709 | 0.56709 | met on the schematic |
| Drift inferred from N against the applied drift over a 0 to 2 % ramp from N = 32 (model) | at most 0.1 |  | pp |  |  |  | not measured |
| Model N against transistor N with the typical trim code held | at most 2 |  | counts |  |  |  | not measured |
| Self-checking bench of the beat logic around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs left unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack of the routed logic at the slow and fast Liberty corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic at the slow and fast Liberty corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and design-rule violations left by the flow | at most 0 |  | violations |  |  |  | not measured |
| Spread of N_ideal, each over a whole beat, between measurements entered from off, from AC stress, and from DC stress at the other end of the stress rail's range | at most 0.25 | 0.037287 | counts | slow_cold | 0.0044587 | 0.037287 | met on the schematic |
| Time from HOLD_S falling through 0.3 V, where bank S's switches are off, to ring S's tap first crossing half of VDD after RING_OEN rises, least of the entry bench's three entries | at least 1 | 2.39 | ns | fast_hot | 2.39 | 4.857 | met on the schematic |
| N read by the macro with ring S slowed by 2 % against N of the rings run alone, as 100 \|1/N_macro - 1/N_alone\|, typical corner | at most 0.05 | 0.02372 | pp | tt | 0.02372 | 0.02372 | met on the schematic |
| N of the ring pair over two whole slips with ring S slowed by 2 % against N of the rings run alone, as 100 \|1/N_pair - 1/N_alone\| | at most 0.05 | 0.0094722 | pp | fast_hot | 0.0033261 | 0.0094722 | met |
| Slow-down of ring S that the range-end bench's aging MIM emulates, counted on ring S alone, so that the pair is read at the end of the 0 to 2 % range | at least 2 | 2.0449 | % | fast_hot | 2.0449 | 2.0469 | met |
| N with the typical trim code held, at most 40 so that 2 % of drift still leaves at least 0.45 % of detune between the rings | at most 40 | 34 | counts | fast_hot | 29 | 34 | met on the schematic |
| Largest gate-to-source or gate-to-drain voltage of any lv device outside ring S in DC and AC stress | at most 1.32 | 1.3205 | V | slow_cold vdd=1.32 vstress=1.5 | 1.3204 | 1.3205 | missed on the schematic |
| Whole-beat N of the ring pair at the chosen trim code against 32, no farther than at either neighbouring code, typical corner | at least 0 | 0.83503 | counts | tt | 0.83503 | 0.83503 | met on the schematic |
| Whole-beat N of the ring pair at the chosen trim code against 32, no farther than at either neighbouring code, every fixed-seed mismatch sample | at least 0 | 0.031584 | counts | tt sample 3 | 0.031584 | 1.0144 | met on the schematic |
| Largest distance from its nearest rail of any VDD-domain gate input in settled DC stress | at most 50 | 0.84896 | mV | slow_cold vdd=1.32 vstress=1.5 | 0.27001 | 0.84896 | met on the schematic |
| VVDD below VDD in measure mode with a ring as the load | at most 1 | 0.6981 | % | slow_cold | 0.2742 | 0.6981 | met on the schematic |
| Time during which two switches of header S conduct together, over 20 mode changes | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Largest forward bias of a header PMOS p+ node over its well on VSTR, over 20 mode changes | at most 150 | 129.39 | mV | fast_hot | 20.249 | 129.39 | met on the schematic |
| Header forward bias over 20 mode changes with VSTR at 1.2 V, VDD at 1.2 and 1.32 V, 27 and -40 C | at most 150 | 145.63 | mV | tt temp=-40 vdd=1.32 vstress=1.2 | 29.828 | 145.63 | met on the schematic |
| Comparator decision, CLK to Q settled at a rail, as a share of the reference period | at most 0.15 | 0.059932 | T_ref | slow_cold | 0.041702 | 0.059932 | met on the schematic |
| Comparator cycles whose Q is not at a rail by the next CLK edge | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| Comparator cycles away from a D edge whose Q disagrees with D at the CLK edge | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| Frequency of one ring with its output loads, within the 100 to 150 MHz window of the typical corner | at least 100, at most 150 | 117.62 | MHz | tt | 117.62 | 117.62 | met |
| Stress-rail current of the macro with VSTR up and VDD held at 0 V, settled | at most 1 | 0.03681 | uA | fast_hot | 7.875e-07 | 0.03681 | met on the schematic |
| Largest virtual supply of either header with VSTR up and VDD held at 0 V, settled | at most 10 | 0.011898 | mV | fast_hot | 4.6715e-07 | 0.011898 | met on the schematic |
| Largest distance of any header gate below VSTR with VSTR up and VDD held at 0 V, settled | at most 50 | 0.00047873 | mV | fast_hot | 4.216e-09 | 0.00047873 | met on the schematic |
| Level-shifter delay from IN to either output at half of VSTR, driving a VDD switch gate, so that a break-before-make mode change stays within half of the 8-cycle blanking | at most 15 | 12.27 | ns | fast_hot | 6.5154 | 12.27 | met on the schematic |
| Level-shifter outputs, header gate and ring enable, that settle more than 5 % away from their own rail | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| Delay chain delay as a share of the reference ring's period of the same run | at least 0.15, at most 0.5 | 0.23821 | T_ref | fast_hot | 0.23821 | 0.36956 | met on the schematic |
| Delay chain bias current with EN high | at most 20 | 14.296 | uA | fast_hot | 6.6147 | 14.296 | met on the schematic |
| Delay chain supply current with EN held low from power-up, settled | at most 20 | 10.082 | nA | fast_hot | 0.018017 | 10.082 | met on the schematic |
| Stress-rail current in measure mode, so that no VSTR switch conducts while both rings run from VDD | at most 1 | 0.4853 | uA | fast_hot | 0.0055596 | 0.4853 | met on the schematic |
| Slow-down of ring S that the aging capacitor emulates, counted on the macro's own ring S | at least 0.4, at most 0.6 | 0.46092 | % | fast_hot | 0.46092 | 0.53378 | met on the schematic |

The drawn core alone (signoff/core.toml, extracted layout, DRC clean and LVS matched, SIGNOFF PASS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| N_ideal = f_ref/(f_stress - f_ref) of the drawn ring pair with the typical trim code held | at least 20, at most 48 | 28.538 | counts | slow_cold | 28.538 | 34.005 | met |

The whole macro on the core's schematic, with its estimated wire loads and its own typical code, 20 (signoff/schematic.toml, SIGNOFF PASS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| N read by the whole macro on the schematic core with its own typical trim code held, which the specification asks of the schematic as well as of the extracted core | at least 20, at most 48 | 29 | counts | slow_cold | 29 | 34 | met on the schematic |

## Use

You need the kit under `$PDK_ROOT` (ihp-sg13g2), ngspice with d_cosim and Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout, Python 3 with numpy, scipy, pytest and matplotlib, and the project's sign-off tool `signoff`, which the project needs and does not contain. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

    make          # builds the logic and runs the beat bench at the typical corner, printing N
    make test     # pytest and the three sign-off runs side by side, each once its rebuilt trim code exists
    make layout   # draws the core with Magic into build/layout/, measures rules LU.b and the wide-metal spacing, and writes doc/berga_core_layout.png
    make mismatch # 100 fixed-seed samples of the ring pair and its bank, outside CI
    make crossings # each block's bench at the crossings of the supply, temperature and passive ranges, outside CI
    make lock     # the lock edge of the ring pair at tt, slow_cold and fast_hot, outside CI, into build/records/lock.txt

`make trim` runs the production trim on the extracted core at the typical corner and writes the typical code into `bench/trim_code.sp`, which the benches include. The trim reads ring S alone once and binary-searches the code on ring R alone, each code a short run of the core from rest. It then reads the chosen code and its two neighbours over one whole beat of the ring pair, keeps the code whose N lies nearest 32, and confirms N with one reading of the whole macro at that code. It prints the code, the macro's reading (n_final) and best_margin, the distance of the nearer neighbour's N from 32 less the chosen code's own, which the trim_best rows hold at 0 or more. `make trim-schematic` does the same on the schematic core for `bench/trim_code_schematic.sp`. CI builds both files again from the core runs alone (`--code-only`, which leaves out the confirming reading that the trim bench makes), and the sign-off runs compare them with the committed ones.

The end of the monitor's range is held by the rangeend bench. It slows ring S of the core by 2 % with an aging MIM, sized at each corner from ring S's measured shift, and compares N of the ring pair over two whole slips with N of the two rings run alone. `make lock` steps the aging MIM further toward the matched pair to find the detune at which the pair locks.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | measurement, comparators, delay chain, logic |
| VSTR | supply | 1.2 to 1.5 V | stress rail |
| VSS | ground | 0 V | |
| EN, MEAS, AC | input | VDD | mode: off (EN low), measure (MEAS high), DC stress (AC low), AC stress (AC high) |
| RST_N | input | VDD | asynchronous logic reset |
| TRIM[4:0] | input | VDD | reference trim code |
| N[11:0] | output | VDD | count of the last beat, 4095 with N_OVF when no beat edge comes for 4095 cycles |
| N_VALID | output | VDD | a reading of this measurement is in N; cleared on each entry to measure mode |
| N_OVF | output | VDD | the beat stopped for 4095 reference cycles |
| N_SUM[14:0], N_DONE | output | VDD | reference cycles of the first eight beats after entry, held with N_DONE until the next entry |

Read N_SUM once N_DONE is high. It changes no more until the next measurement, so you can read it with a clock unrelated to the ring. The drift since trim is s = 1 - (1 + 8/N_SUM)/(1 + 8/N_SUM0), with N_SUM0 read after trim.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file (ring, trim bank, header, level shifter, VDD-absent detector, header sense, comparator, delay chain), the core and the analog macro |
| layout/ | the Magic script that draws the core, the rule measurements and the layout picture |
| rtl/ | the beat logic in SystemVerilog |
| bench/ | ngspice decks, the co-simulation wrapper of the logic, the generated trim code, and the record runs outside CI (bench/records) |
| berga/ | Python: waveform measurements, beat figures, trim search, drift, gate netlist generator, the schematic core's estimated wire loads |
| flow/ | the Yosys synthesis script of the logic |
| signoff/ | the sign-off configurations of the macro on its extracted core (berga.toml), of the drawn core alone (core.toml) and of the schematic core (schematic.toml), the locked limits and the list of open items |
| tests/ | pytest tests, the logic testbenches, tests/cases for own inputs, tests/faults for the planted faults |
| doc/ | design review, design notes and the layout picture |
