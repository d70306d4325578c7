"""Decks of the model bench: the block runs and the shortened transistor read."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))

import gen_decks  # noqa: E402

ROWS = 16
CELLS_PER_ROW = 16
SUPPLY_TOP = 1.40
SUPPLY_BOTTOM = 0.52
SUPPLY_STEP = 0.02
SAMPLE_ROWS = 4  # mismatch deck: 4 rows of 16 cells and 64 sense nodes
FAR_WORD = gen_decks.FAR_WORD
SAME_COLUMN_WORD = gen_decks.SAME_COLUMN_WORD


def head(title, header, netlist):
    return f"* CLADS model bench, {title}\n.include {header}\n.include {netlist}\n"


def supply_sweep(coarse=1):
    return f"VDD {SUPPLY_TOP:.2f} {SUPPLY_BOTTOM:.2f} -{coarse * SUPPLY_STEP:.2f}"


def mismatch_header(text, process, seed):
    """The corner header with the kit's mismatch section of the low-voltage MOS library and a
    fixed seed in place of the corner's own."""
    pattern = re.compile(rf"^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_{process}\s*$", re.MULTILINE)
    text, count = pattern.subn(rf"\g<1>mos_{process}_mismatch", text)
    if count != 1:
        raise ValueError(f"the header has no single cornerMOSlv.lib mos_{process} line")
    text, count = re.subn(r"^\.option\s+seed=.*$", f".option seed={seed}", text,
                          flags=re.MULTILINE)
    if count == 0:
        text += f".option seed={seed}\n"
    return text


def held_at_zero(names):
    """Each cell's Q is tied to ground and QB to VDD through 1 kOhm. The resistors carry no
    current in that state and leave the latch no other. A nodeset let the cells of a DC sweep
    settle in either state."""
    text = "\n* STORED 0\n"
    for name in names:
        text += f"RQ_{name} {name}.q 0 1k\nRQB_{name} {name}.qb vdd 1k\n"
    return text


def control(body):
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + body
            + "quit\n.endc\n.end\n")


# CELL READ CURRENT

def cell_deck(header, netlist, out):
    """A row driver with sixteen cells reading 0 onto one BL source, so the row's VVSS carries
    every read current of a row whose BLs all discharge."""
    text = head("cell read current", header, netlist)
    text += f"\nVDD vdd 0 {SUPPLY_TOP}\nVBL bl 0 {SUPPLY_TOP}\n"
    text += "XROW vdd vdd vdd 0 wl vvss vdd vdd 0 clads_row_driver\n"
    names = [f"xc{index}" for index in range(CELLS_PER_ROW)]
    for name in names:
        text += f"{name.upper()} wl vvss 0 0 bl vdd 0 clads_cell\n"
    text += held_at_zero(names)
    text += control(f"dc VBL 0 {SUPPLY_TOP} 0.01 {supply_sweep()}\n"
                    "let supply = v(vdd)\nlet line = v(bl)\n"
                    f"let current = -i(VBL)/{CELLS_PER_ROW}\n"
                    f"wrdata {out / 'cell_current.txt'} supply line current\n")
    return text


# COLUMN

def column_deck(header, netlist, out, vdd):
    """The other fifteen cells of a column holding 0 on unselected rows, the column slice in a
    read, the three idle slices on the same sense node, and the sense node behind its mux.
    A DC sweep of BL gives the leakage, the keeper current and the trip; a ramp of BL gives the
    charge of BL and sense node down to the trip."""
    text = head("bit line and sense node", header, netlist)
    ramp = f"PWL(0 {vdd:.4f} 1n {vdd:.4f} 3n 0)"
    text += f"\nVDD vdd 0 {vdd:.4f}\nVBL bl 0 DC {vdd:.4f} {ramp}\n"
    names = [f"xu{index}" for index in range(ROWS - 1)]
    for name in names:
        text += f"{name.upper()} 0 vdd wwla wwlb bl vdd 0 clads_cell\n"
    text += "XCOL vdd 0 vdd vdd 0 vdd bl wwla wwlb snc vdd vdd 0 clads_column_slice\n"
    for index in range(3):
        text += (f"XIDLE{index} vdd 0 0 0 0 vdd idle_bl{index} idle_wwla{index} idle_wwlb{index} "
                 "snc vdd vdd 0 clads_column_slice\n")
    text += "VSNM sn snc 0\nXSN sn vdd out vdd 0 clads_sense_node\n"
    text += held_at_zero(names)
    text += control(f"dc VBL {SUPPLY_TOP} 0 -0.005 {supply_sweep()}\n"
                    "let supply = v(vdd)\nlet line = v(bl)\nlet total = i(VBL)\n"
                    "let keeper = i(VSNM)\nlet sense = v(out)\n"
                    f"wrdata {out / 'column_dc.txt'} supply line total keeper sense\n"
                    "tran 2p 3n\n"
                    "let line = v(bl)\nlet total = i(VBL)\nlet sense = v(out)\n"
                    f"wrdata {out / 'column_ramp.txt'} line total sense\n")
    return text


# MISMATCH

def mismatch_deck(header, netlist, out):
    """Sixty-four cells reading 0 on four row drivers, each on its own BL ammeter at VDD, and
    sixty-four sense nodes on one swept SN, each drawn from the kit's mismatch models."""
    text = head("mismatch", header, netlist)
    text += f"\nVDD vdd 0 {SUPPLY_TOP}\nVSN sn 0 {SUPPLY_TOP}\n"
    names, currents, outputs = [], [], []
    for row in range(SAMPLE_ROWS):
        text += f"XROW{row} vdd vdd vdd 0 wl{row} vvss{row} vdd vdd 0 clads_row_driver\n"
        for column in range(CELLS_PER_ROW):
            name = f"xc{row}_{column}"
            names.append(name)
            text += f"VM{row}_{column} vdd bl{row}_{column} 0\n"
            text += f"{name.upper()} wl{row} vvss{row} 0 0 bl{row}_{column} vdd 0 clads_cell\n"
            currents.append(f"cell{row}_{column}")
    for index in range(SAMPLE_ROWS * CELLS_PER_ROW):
        text += f"XS{index} sn vdd out{index} vdd 0 clads_sense_node\n"
        outputs.append(f"out{index}")
    text += held_at_zero(names)
    body = f"dc {supply_sweep()}\nlet supply = v(vdd)\n"
    for row in range(SAMPLE_ROWS):
        for column in range(CELLS_PER_ROW):
            body += f"let cell{row}_{column} = i(VM{row}_{column})\n"
    body += f"wrdata {out / 'mismatch_cells.txt'} supply {' '.join(currents)}\n"
    body += (f"dc VSN {SUPPLY_TOP} 0 -0.01 {supply_sweep(2)}\n"
             "let supply = v(vdd)\nlet node = v(sn)\n")
    for index in range(SAMPLE_ROWS * CELLS_PER_ROW):
        body += f"let out{index} = v(xs{index}.out)\n"
    body += f"wrdata {out / 'mismatch_trip.txt'} supply node {' '.join(outputs)}\n"
    return text + control(body)


# PERIPHERY

PERIOD = 25.0  # ns, a slow clock so that the read ends inside the high phase at low supply
HIGH = 15.0
RELEASE = 3.0  # ns before the falling edge
RELEASE_CYCLE = 1  # the second cycle, as in the macro benches' power-up reset
READ_EDGE = (RELEASE_CYCLE + 2) * PERIOD  # one idle cycle after the release
STOP = READ_EDGE + HIGH
FALLING_BITS = (0, 1)  # bits whose column carries a cell holding 0 in row 15


def _without_instance(text, name):
    lines, skip = [], False
    for line in text.splitlines():
        if line.startswith(name + " "):
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        lines.append(line)
    return "\n".join(lines) + "\n"


def periphery_core():
    """clads_core with the array taken out and one cell holding 0 in row 15 on the columns of
    bits 0 and 1; the replica path in the timing block is complete without the array."""
    text = (ROOT / "spice" / "clads_core.sp").read_text()
    if not re.search(r"^Xarray ", text, re.MULTILINE):
        raise ValueError("spice/clads_core.sp has no Xarray instance")
    text = _without_instance(text, "Xarray")
    text = text.replace(".subckt clads_core ", ".subckt clads_core_periphery ")
    text = text.replace(".ends clads_core", ".ends clads_core_periphery")
    cells = ""
    row, select = gen_decks.split_word(FAR_WORD)
    for bit in FALLING_BITS:
        column = gen_decks.physical_column(bit, select)
        cells += (f"Xread{bit} WL{row} VVSS{row} WWLA{column} WWLB{column} BL{column} VDD VSS "
                  "clads_cell\n")
    return text.replace(".ends clads_core_periphery", cells + ".ends clads_core_periphery")


def periphery_macro():
    text = (ROOT / "spice" / "clads_macro.sp").read_text()
    text = re.sub(r"^\.include .*$", "", text, flags=re.MULTILINE)
    text = text.replace("clads_core", "clads_core_periphery")
    return text.replace("clads_macro", "clads_macro_periphery")


def _step(level_from, level_to, time):
    return gen_decks.pwl([(0.0, level_from), (time, level_to)])


def periphery_deck(header, netlist, supply, trip, wake=False):
    """Sequencer and periphery from power-up in sleep: release in the second cycle, one idle
    cycle, a read of word 63, through the macro pins and kit buffers. The replica BL is timed at
    the trip level that the column run found at this supply. With wake, VDDP is timed after the
    release as well."""
    high, low = "{supply}", "0"
    clock = []
    for cycle in range(RELEASE_CYCLE + 3):
        clock += [(cycle * PERIOD, high), (cycle * PERIOD + HIGH, low)]
    change = READ_EDGE - gen_decks.SETUP
    release = RELEASE_CYCLE * PERIOD + HIGH - RELEASE
    row, select = gen_decks.split_word(FAR_WORD)
    address = [select & 1, select >> 1] + [(row >> bit) & 1 for bit in range(4)]
    sources = {"clk": gen_decks.pwl(clock)}
    for bit, value in enumerate(address):
        sources[f"a{bit}"] = _step(low, high, change) if value else "0"
    for bit in range(4):
        sources[f"d{bit}"] = "0"
    sources["ren"] = _step(low, high, change)
    sources["wen"] = "0"
    sources["sleep"] = _step(high, low, release)

    text = head(f"periphery at {supply:.3f} V", header, netlist)
    text += f".include {ROOT / 'build' / 'syn' / 'clads_seq.sp'}\n"
    text += periphery_core() + periphery_macro()
    text += f".param supply={supply:.4f}\n"
    text += "\n* SUPPLIES\nVDD vdd 0 {supply}\nVBENCH vbench 0 {supply}\n\n* INPUT DRIVERS\n"
    for name in ["clk"] + gen_decks.INPUTS:
        text += f"V{name} {name}_source 0 {sources[name]}\n"
        text += f"Xdrive_{name} {name} {name}_source vbench 0 sg13g2_buf_2\n"
    text += ("\n* MACRO\nXmacro clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ren wen sleep\n"
             "+ q0 q1 q2 q3 ready vdd 0 clads_macro_periphery\n\n* OUTPUT LOADS\n")
    for name in gen_decks.OUTPUTS:
        text += f"Xload_{name} {name}_load {name} vbench 0 sg13g2_buf_4\nC{name} {name} 0 10f\n"

    core = "xmacro.xcore"
    terms = [f"v({core}.vddp)=0"]
    for bit in range(4):
        start = 1 if bit in FALLING_BITS else 0
        level = "{supply}" if start else "0"
        other = "0" if start else "{supply}"
        terms += [f"v(q{bit})={level}", f"v({core}.xsense.xbit{bit}.q_n)={other}"]
    for bit in FALLING_BITS:
        terms += [f"v({core}.xread{bit}.q)=0", f"v({core}.xread{bit}.qb)={{supply}}"]
    text += "\n* INITIAL STATE\n.ic " + " ".join(terms) + "\n"

    edge = READ_EDGE - 1.0
    half = "'supply/2'"
    measures = [
        f"t_edge when v(clk)={half} rise=1 td={edge:.1f}n",
        f"t_replica_wl when v({core}.replica_wl)={half} rise=1 td={edge:.1f}n",
        f"t_word_line when v({core}.wl{row})={half} rise=1 td={edge:.1f}n",
        f"t_replica_vvss when v({core}.replica_vvss)='0.2*supply' fall=1 td={edge:.1f}n",
        f"t_row_vvss when v({core}.vvss{row})='0.2*supply' fall=1 td={edge:.1f}n",
        f"t_replica_trip when v({core}.replica_bl)={trip:.4f} fall=1 td={edge:.1f}n",
        f"t_replica_out when v({core}.xtiming.replica_out)={half} rise=1 td={edge:.1f}n",
        f"t_capture when v({core}.capture_n)={half} fall=1 td={edge:.1f}n",
    ]
    if wake:
        measures += [
            f"t_release when v(sleep)={half} fall=1",
            f"t_vddp_half when v({core}.vddp)='0.5*supply' rise=1 td={release - 1:.1f}n",
            f"t_vddp_most when v({core}.vddp)='0.9*supply' rise=1 td={release - 1:.1f}n",
        ]
    for bit in range(4):
        edge_kind = "fall" if bit in FALLING_BITS else "rise"
        measures.append(f"t_q{bit} when v(q{bit})={half} {edge_kind}=1 td={READ_EDGE:.1f}n")
    text += "\n* MEASUREMENTS\n" + "".join(f".meas tran {line}\n" for line in measures)
    # KLU in place of Sparse 1.3: 122 s against 146 s at tt and 1.0 V, the same times to the digit.
    text += "\n.options method=gear reltol=1e-4 rshunt=1e12 klu\n"
    text += ("\n.control\nset num_threads=1\noptran 0 0 0 50p 5n 0\n"
             f"tran 10p {STOP:.1f}n 0 0.1n\nquit\n.endc\n.end\n")
    return text


PERIPHERY_NAMES = ["t_edge", "t_replica_wl", "t_word_line", "t_replica_vvss", "t_row_vvss",
                   "t_replica_trip", "t_replica_out", "t_capture", "t_q0", "t_q1", "t_q2", "t_q3"]
WAKE_NAMES = ["t_release", "t_vddp_half", "t_vddp_most"]


# TRANSISTOR READ

def read_deck(header, netlist):
    """The read bench cut to the two measured reads: word 63 (every cell 0), then word 47
    (Q rises), then word 63 again (Q falls), on the whole macro with the extracted array."""
    state = gen_decks.base_state()
    for column in range(gen_decks.COLUMNS):
        state[15][column] = 0
    gen_decks.preset(state, SAME_COLUMN_WORD, (1, 1, 1, 1))
    cycles = gen_decks.reset_cycles()
    first = len(cycles)
    cycles += [gen_decks.Cycle("read", FAR_WORD), gen_decks.Cycle("read", SAME_COLUMN_WORD),
               gen_decks.Cycle("read", FAR_WORD)]
    times, _ = gen_decks.starts(cycles)
    measures, names = "", []
    for index, edge in ((first + 1, "rise"), (first + 2, "fall")):
        start = times[index]
        for bit in range(gen_decks.BITS):
            name = f"t_c{index}_q{bit}"
            names.append(name)
            measures += (f".meas tran {name} trig v(clk) val='vdd/2' rise=1 td={start - 1:.1f}n "
                         f"targ v(q{bit}) val='vdd/2' {edge}=1 td={start:.1f}n\n")
    measures += f".meas tran access_ns param='1e9*{gen_decks.nested('max', names)}'\n"
    stop = times[first + 2] + 7.0
    # A 50 ps step limit: with 0.1 ns the run at ss stopped in the last read with "timestep too
    # small", the ngspice stop of the pattern runs (design notes).
    text = gen_decks.deck("read bench", cycles, state, measures, gen_decks.pin_saves(),
                          stop=stop, step=0.05)
    includes = (".include spice/clads_macro.sp\n.include spice/clads_core.sp\n"
                ".include spice/clads_array.sp\n")
    if includes not in text:
        raise ValueError("the read deck's include lines have changed")
    macro = (ROOT / "spice" / "clads_macro.sp").read_text()
    macro = re.sub(r"^\.include .*$", "", macro, flags=re.MULTILINE)
    own = (f".include {header}\n.include {netlist}\n"
           f".include {ROOT / 'build' / 'syn' / 'clads_seq.sp'}\n{macro}"
           f".include {ROOT / 'spice' / 'clads_core.sp'}\n")
    text = text.replace(includes, own)
    text = text.replace("* CLADS read bench\n", "* CLADS model bench, transistor read\n", 1)
    text = text.replace(gen_decks.BANNER, "")
    return text, names
