# ==============================================================================
# verilog_bench.py : Verilog count and DOUT against the extracted column
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

from . import array_bench, column_bench, sizes
from .array_bench import Cycle, Evaluation

ROWS = 16
ROOT = Path(__file__).resolve().parent.parent
VERILOG = [ROOT / "views" / "verilog" / "cim_column.v", ROOT / "views" / "verilog" / "cim_column_count.v"]
PREFIX = "column_verilog"
TITLE = "* column_verilog : fixed weight and input vectors, written and evaluated on one column"
VERILOG_LIMIT_S = 300

# Every cell holds 0 before the first write, so that the writes of 1 flip every cell.
BACKGROUND = 0

# The Verilog count is read this long after the deck's VOUT sample, once the model's switch has opened.
COUNT_DELAY_PS = 150

# the inputs' first edges start after this
LEAD_PS = 100

# A read holds PULSE 0.5 ns past the models' ACCESS_PS.
READ_PULSE_PS = 6500
READ_PS = 8000


class VerilogError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Vector list
# ------------------------------------------------------------------------------

ALL = tuple(range(ROWS))


def checkerboard(row):
    return row % 2


def _writes(word, enable=1):
    return [Cycle("write", row, (word(row),), (enable,)) for row in range(ROWS)]


# VOUT(0) and the LSB come from the zero and full evaluations on a column of ones.
PROGRAM = [
    *_writes(lambda row: 1),
    Evaluation("zero", ()),
    Evaluation("full", ALL),
    *(Evaluation(f"code{code}", tuple(range(code))) for code in range(2, ROWS)),
    *(Evaluation(f"row{row}", (row,)) for row in range(ROWS)),
    *_writes(checkerboard),
    Evaluation("board", ALL),
    Evaluation("board_zeros", tuple(row for row in ALL if not checkerboard(row))),
    Evaluation("board_ones", tuple(row for row in ALL if checkerboard(row))),
    # writes with WE low, against the bit that each row holds
    Cycle("write", 3, (0,), (0,)),
    Cycle("write", 4, (1,), (0,)),
    *(Cycle("read", row) for row in range(ROWS)),
]


def stored(program=PROGRAM, upto=None):
    """The column's bits after the first upto phases, unknown (None) before the first write."""
    bits = [None] * ROWS
    for phase in program[:upto]:
        if isinstance(phase, Cycle) and phase.kind == "write" and (not phase.enable or phase.enable[0]):
            bits[phase.row] = phase.word[0]
    return bits


def expected(program=PROGRAM):
    """{evaluation name: count} and {read cycle: bit} that the stored bits give."""
    counts, reads, cycle = {}, {}, 0
    for index, phase in enumerate(program):
        bits = stored(program, index)
        if isinstance(phase, Evaluation):
            counts[phase.name] = sum(bits[row] for row in phase.rows)
            continue
        cycle += 1
        if phase.kind == "read":
            reads[cycle] = bits[phase.row]
    return counts, reads


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _ports():
    rows = lambda name: [f"{name}{row}" for row in reversed(range(ROWS))]
    return " ".join([*rows("x"), "pulse", *rows("wwl"), "din0", "we0", "pre_n", "sample", "sample_n", "vout0", "dout0",
                     "vdd", "0"])


def deck(column, program=PROGRAM):
    """The column_verilog deck for the [column] table's compute pulse."""
    signals, timing = array_bench.schedule(column["t_pulse_ps"], program, columns=1, start_ps=LEAD_PS,
                                           read_pulse_ps=READ_PULSE_PS, read_ps=READ_PS)
    lines = [TITLE, f"* written by copcolumnsizer.verilog_bench for a {column['t_pulse_ps']:g} ps compute pulse", "",
             f"xdut {_ports()} cim_column", "", "* background"]
    lines += [f".ic v(xdut.xrow_{row}.q)={{{BACKGROUND} * vdd}} v(xdut.xrow_{row}.qb)={{{1 - BACKGROUND} * vdd}}"
              for row in range(ROWS)]
    lines += ["", "* supply and inputs", "vvdd vdd 0 {vdd}"]
    lines += [f"v{name} {name} 0 {waveform.pwl()}" for name, waveform in signals.items()]
    lines += ["", ".control", f"tran {array_bench.STEP_PS}p {timing.stop}p",
              *array_bench._measures(program, timing, PREFIX, columns=1), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Verilog testbench: the deck's inputs replayed, each change at its edge's middle
# ------------------------------------------------------------------------------

def _target(name):
    match = re.fullmatch(r"(x|wwl)(\d+)", name)
    if match:
        return f"{match[1]}[{match[2]}]"
    return {"din0": "din", "we0": "we"}.get(name, name)


def testbench(column, program=PROGRAM):
    """A testbench of cim_column_count that drives the deck's inputs and prints COUNT and DOUT where the deck
    samples VOUT and DOUT."""
    signals, timing = array_bench.schedule(column["t_pulse_ps"], program, columns=1, start_ps=LEAD_PS,
                                           read_pulse_ps=READ_PULSE_PS, read_ps=READ_PS)
    events = []
    for name, waveform in signals.items():
        for time, level in waveform.changes[1:]:
            events.append((time + waveform.edge // 2, f"{_target(name)} = 1'b{level};"))
    cycle = 0
    for index, phase in enumerate(program):
        if isinstance(phase, Evaluation):
            events.append((timing.samples[index] + COUNT_DELAY_PS,
                           f'$display("{PREFIX} evaluate {phase.name} count %b", count);'))
            continue
        cycle += 1
        if phase.kind == "read":
            events.append((timing.samples[index], f'$display("{PREFIX} read {cycle} dout %b", dout);'))
    events.sort(key=lambda event: event[0])

    start = lambda name: signals[name].changes[0][1]
    lines = ["`timescale 1ps/1ps", "", f"module {PREFIX}_tb;", "",
             "    reg  [15:0] x = 16'd0;", "    reg  [15:0] wwl = 16'd0;",
             f"    reg         pulse = 1'b{start('pulse')}, din = 1'b{start('din0')}, we = 1'b{start('we0')};",
             f"    reg         pre_n = 1'b{start('pre_n')}, sample = 1'b{start('sample')}, "
             f"sample_n = 1'b{start('sample_n')};",
             "    wire        VDD = 1'b1, VSS = 1'b0;", "    wire        vout, dout;", "    wire [4:0]  count;", "",
             "    cim_column_count dut (",
             "        " + ", ".join(f".X_{row}(x[{row}])" for row in reversed(range(ROWS))) + ",",
             "        .PULSE(pulse),",
             "        " + ", ".join(f".WWL_{row}(wwl[{row}])" for row in reversed(range(ROWS))) + ",",
             "        .DIN(din), .WE(we), .PRE_N(pre_n), .SAMPLE(sample), .SAMPLE_N(sample_n),",
             "        .VOUT(vout), .DOUT(dout), .VDD(VDD), .VSS(VSS), .COUNT(count)", "    );", "",
             "    initial begin"]
    now = 0
    for time, statement in events:
        lines.append(f"        #{time - now} {statement}")
        now = time
    lines += [f'        #100 $display("{PREFIX} done");', "        $finish;", "    end", "", "endmodule"]
    return "\n".join(lines) + "\n"


def run_verilog(text, folder):
    """Compile and run the testbench with the column's models under iverilog; the log."""
    folder = Path(folder)
    (folder / f"{PREFIX}_tb.v").write_text(text)
    for path in VERILOG:
        if not path.is_file():
            raise VerilogError(f"no Verilog model {path}")
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", f"{PREFIX}.vvp", *map(str, VERILOG), f"{PREFIX}_tb.v"],
                               cwd=folder, capture_output=True, text=True, timeout=VERILOG_LIMIT_S)
        if build.returncode != 0:
            raise VerilogError(f"iverilog failed: {build.stdout}{build.stderr}")
        result = subprocess.run(["vvp", "-n", f"{PREFIX}.vvp"], cwd=folder, capture_output=True, text=True,
                                timeout=VERILOG_LIMIT_S)
    except FileNotFoundError as missing:
        raise VerilogError(f"{missing.filename} is not installed") from None
    except subprocess.TimeoutExpired:
        raise VerilogError(f"the Verilog run passed {VERILOG_LIMIT_S} s") from None
    (folder / "verilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or f"{PREFIX} done" not in result.stdout:
        raise VerilogError(f"the Verilog run did not finish: {(result.stdout + result.stderr)[-400:]}")
    return result.stdout


# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

def count(zero, vout, lsb):
    """The whole number of LSBs nearest to zero - vout; half an LSB rounds up."""
    if not lsb > 0:
        raise VerilogError(f"the LSB is {lsb * 1000:.3f} mV, so no count can be read")
    return math.floor((zero - vout) / lsb + 0.5)


def margin(zero, vout, lsb):
    """Distance in LSB from zero - vout to the nearest rounding boundary."""
    position = (zero - vout) / lsb
    return 0.5 - abs(position - math.floor(position + 0.5))


_VERILOG_COUNT = re.compile(rf"^{PREFIX} evaluate (\w+) count ([01xz]{{5}})$")
_VERILOG_READ = re.compile(rf"^{PREFIX} read (\d+) dout ([01xz])$")


def read_verilog(log):
    """({evaluation name: count or None}, {read cycle: bit or None}) of the Verilog log; X or Z is None."""
    counts, reads = {}, {}
    for line in log.split("\n"):
        line = line.strip()
        if not line.startswith(f"{PREFIX} ") or line == f"{PREFIX} done":
            continue
        if match := _VERILOG_COUNT.match(line):
            target, key, value = counts, match[1], None if set(match[2]) & {"x", "z"} else int(match[2], 2)
        elif match := _VERILOG_READ.match(line):
            target, key, value = reads, int(match[1]), None if match[2] in "xz" else int(match[2])
        else:
            raise VerilogError(f"cannot read the Verilog line {line!r}")
        if key in target:
            raise VerilogError(f"a second Verilog value for {key}")
        target[key] = value
    return counts, reads


def judge(spice_log, verilog_log, vdd, program=PROGRAM):
    """Figures of one run and its misses: each evaluation's transistor count and each read's DOUT against the
    Verilog's, and against the stored bits."""
    found = array_bench.read(spice_log, PREFIX)
    verilog_counts, verilog_reads = read_verilog(verilog_log)
    want_counts, want_reads = expected(program)

    evaluations = {key[0] for key in found.vout}
    if evaluations != set(want_counts) or set(verilog_counts) != set(want_counts):
        raise VerilogError(f"evaluations missing or extra: deck {sorted(evaluations ^ set(want_counts))}, "
                           f"Verilog {sorted(set(verilog_counts) ^ set(want_counts))}")
    reads = {key[0] for key in found.dout}
    if reads != set(want_reads) or set(verilog_reads) != set(want_reads):
        raise VerilogError(f"reads missing or extra: deck {sorted(reads ^ set(want_reads))}, "
                           f"Verilog {sorted(set(verilog_reads) ^ set(want_reads))}")

    zero, full = found.vout[("zero", 0)], found.vout[("full", 0)]
    lsb = (zero - full) / ROWS
    misses, least, count_misses = [], math.inf, 0
    for name, want in want_counts.items():
        vout = found.vout[(name, 0)]
        transistor = count(zero, vout, lsb)
        least = min(least, margin(zero, vout, lsb))
        if transistor != verilog_counts[name] or transistor != want:
            count_misses += 1
            misses.append(f"evaluation {name}: transistor count {transistor} ({(zero - vout) / lsb:.3f} LSB), "
                          f"Verilog {'X' if verilog_counts[name] is None else verilog_counts[name]}, stored {want}")

    dout_misses, access = 0, []
    for cycle, want in want_reads.items():
        start, level = found.start[(cycle, 0)], found.dout[(cycle, 0)]
        transistor = array_bench.bit(level, vdd) if array_bench.bit(start, vdd) == 0 else None
        if transistor is None or transistor != verilog_reads[cycle] or transistor != want:
            dout_misses += 1
            misses.append(f"read {cycle} of row {found.rows[(cycle, 0)]}: DOUT {start:.3f} V to {level:.3f} V, Verilog "
                          f"{'X' if verilog_reads[cycle] is None else verilog_reads[cycle]}, stored {want}")
        if (cycle, 0) in found.access:
            access.append(found.access[(cycle, 0)])

    figures = {"mismatches": count_misses + dout_misses, "count_mismatches": count_misses,
               "dout_mismatches": dout_misses, "count_margin_lsb": least, "lsb_mv": 1000 * lsb}
    if access:
        figures["access_ns"] = 1e9 * max(access)
    return figures, misses


def post(folder, vdd, sizes_path="design/sizes.toml"):
    spice_log = column_bench.run_log(folder, VerilogError)
    verilog_log = run_verilog(testbench(sizes.load_column(sizes_path)), folder)
    return judge(spice_log, verilog_log, vdd)
