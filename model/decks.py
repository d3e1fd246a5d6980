# -----------------------------------------------------------------------------
# decks.py  block decks of the model bench
# -----------------------------------------------------------------------------
"""SPICE decks that the model bench writes for each corner.

Each deck includes the corner header and the cells' netlist that signoff
gives, so the blocks are the ones that every other bench simulates.
"""

import pathlib
import re

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

VIN_LOW = 0.005                 # ends of the shunt range
VIN_HIGH = 0.07

# hold alone: the switches open at OPEN, the extra charge lands at CALIBRATION
OPEN = 4e-6
CALIBRATION = 20e-6
HOLD_ALONE_STOP = OPEN + 28e-6

# Bench-only extra charge on a hold node: 5 fF stepped by 0.8 V, about 4 fC or
# 0.7 mV on the hold, so about 50 uV at the input when it lands on hold2p.
EXTRA_CAP = 5e-15
EXTRA_MID = 0.9
EXTRA_STEP = 0.8
EXTRA_TIME = 33.5e-6            # just after null2 opens in the hold bench

# Input selector after corr1 opens, as in the hold bench: sense1 opens at
# KICK_AT and short2 closes half a clock later.
KICK_AT = 2e-6
KICK_SHORT = 0.5e-6
KICK_STOP = KICK_AT + 3e-6

# OP2's transfer loop, a divider from out2 to inn2
DIVIDER_TOP = 1e9
DIVIDER_BOTTOM = 10e6

SHIFT_OP2 = "@m.xop2.xinp.msky130_fd_pr__pfet_01v8[delvto]"

# the benches' one include, and the file of it that holds the top level
TOP_INCLUDE = "stayzero.inc"
TOP_LEVEL = "stayzero.spice"

# OP1's 2 uA reference diode loads the unused sink of a bias copy
SINK_LOAD = "sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"

# Every point of a DC sweep that holds the bias block falls back to gmin
# stepping, so three gmin steps instead of ten make these decks three times
# faster. Results agree within 20 nV.
FAST_DC = ".options gminsteps=3"


class DeckError(Exception):
    pass


def wire_loads(nodes, tag="", names=None):
    """Wire loads of stayzero_blocks for nodes, one line each, to ground.

    The values come from the top level, where they are written once. names
    maps a top-level node to the deck's own name for it.
    """
    text = (pathlib.Path(__file__).resolve().parents[1] / "ip" / TOP_LEVEL).read_text()
    block = re.search(r"^\.subckt\s+stayzero_blocks\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise DeckError(f"{TOP_LEVEL}: no stayzero_blocks")
    loads = dict(re.findall(r"^cw_\S+\s+(\S+)\s+vss\s+(\S+)", block.group(1), re.MULTILINE))
    lines = []
    for node in nodes:
        if node not in loads:
            raise DeckError(f"{TOP_LEVEL}: no wire load on {node}")
        name = (names or {}).get(node, node)
        lines.append(f"cw_{name}{tag} {name}{tag} 0 {loads[node]}")
    return "\n".join(lines)


def head(title, header, netlist):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def supply(vin, source="{vin}"):
    """Supply, the shunt through 100 ohm and 1 pF, and the bias block."""
    shunt = source.format(vin=vin)
    return f"""vsupply vdd 0 {{vdd}}
vshunt  shunt 0 {shunt}
rsource shunt inp 100
csource inp 0 1p

xbias   ib1 ib2 vref vdd 0 bias"""


def project_deck(deck, header, netlist, params, extra=()):
    """A bench of the project as signoff runs it, with its cell includes dropped.

    The header and netlist stand in for the ../ip includes. The top level's
    include keeps only ip/stayzero.spice, which holds no cell of signoff's.
    Other includes get the deck's own folder, extra lines go in before the
    control block, and the parameters go last, where they override the deck's
    defaults.
    """
    deck = pathlib.Path(deck)
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    extra = list(extra)
    ended = False
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            target = found.group(1).strip("'\"")
            if target.startswith("../ip/"):
                if pathlib.PurePosixPath(target).name != TOP_INCLUDE:
                    continue
                target = str(pathlib.PurePosixPath(target).with_name(TOP_LEVEL))
            line = f".include {(deck.parent / target).resolve()}"
        if line.strip().lower() == ".control":
            out.extend(extra)
            extra = []
        if line.strip().lower() == ".end":
            out.extend(f".param {key}={value!r}" for key, value in params.items())
            ended = True
        out.append(line)
    if not ended or extra:
        raise DeckError(f"{deck}: no .control or .end line")
    return "\n".join(out) + "\n"


def extra_charge(node, sign, time):
    """Bench lines that step EXTRA_CAP on node by sign EXTRA_STEP at time."""
    level = EXTRA_MID + sign * EXTRA_STEP
    return [
        f"vextra extra_d 0 pwl(0 {EXTRA_MID} {time:.6e} {EXTRA_MID} {time + 1e-9:.6e} {level})",
        "rextra extra_d extra 1k",
        f"cextra {node} extra {EXTRA_CAP:.0e}",
    ]


# -----------------------------------------------------------------------------
# Adjust pairs
# -----------------------------------------------------------------------------

def sweep_op1(header, netlist, vin, levels_up, levels_down):
    """OP1's input offset against its hold voltage, at the output of the hold bench.

    A series source at OP1's input stands for the offset. Each level takes two
    operating points, the source first at the offset extrapolated from the
    last two levels and then at the offset just found, so that the output sits
    within microvolts of 20 vin and the secant between them gives the offset
    exactly there. The output stage has little gain at 0.1 V, so a millivolt
    of output moves the offset by tens of microvolts.
    """
    def loop(levels):
        return "\n".join([
            "set last = $start",
            "set guess = $start",
            f"foreach level {' '.join(f'{level:.4f}' for level in levels)}",
            "  alter vadjin dc = $level",
            "  alter vtrack dc = $guess",
            "  op",
            "  let first = v(inp) - v(fb)",
            "  let found = v(core_inp) - v(fb)",
            "  set first_diff = \"$&first\"",
            "  set second = \"$&found\"",
            "  destroy all",
            "  alter vtrack dc = $second",
            "  op",
            "  let diff = v(inp) - v(fb)",
            "  let next = 2 * ($second) - ($last)",
            "  echo \"point $level $guess $first_diff $second $&diff $&v(out) $&v(vref)\" >> sweep_op1.txt",
            "  set guess = \"$&next\"",
            "  set last = $second",
            "  destroy all",
            "end",
        ])

    return head("OP1 adjust sweep, input offset against hold voltage", header, netlist) + f"""
{FAST_DC}
{supply(vin)}
vtrack  core_inp inp 0
xcore   core_inp fb out adjin vref corr1 ib1 vdd 0 az_core
xfb     out fb 0 0 fbnet
cload   out 0 10p
xop2    inp inp out2 vref vref vref 0 0 ib2 vdd 0 op2

* hold closed onto the swept source
vadjin  adjin 0 {levels_up[0]:.4f}
vcorr1  corr1_d 0 {{vdd}}
rcorr1  corr1_d corr1 1k

.control
op
let found = v(core_inp) - v(fb)
set start = "$&found"
destroy all
{loop(levels_up)}
{loop(levels_down)}
.endc
.end
"""


def shift_loop(shifts, body):
    """Control lines that run body once for each threshold shift of OP2's xinp.

    The shift is added to the device's own delvto, which holds its corner.
    """
    return "\n".join([
        f"let base = {SHIFT_OP2}",
        "set base = \"$&base\"",
        f"foreach shift {' '.join(f'{shift:.6g}' for shift in shifts)}",
        "  let shifted = ($base) + $shift",
        f"  alter {SHIFT_OP2} = $&shifted",
        *[f"  {line}" for line in body],
        "  destroy all",
        "end",
    ])


def null_op2(header, netlist, vin, shifts, sweep):
    """OP2 nulled through its adjust pair, as in the null OP2 step.

    The hold is closed, so the hold level is OP2's output. With sweep, a DC
    sweep of its input gives the input offset against the hold level. Then an
    operating point for each threshold shift on xinp gives that case's level.
    """
    lines = []
    if sweep:
        lines += ["dc vdiff -30m 30m 0.5m", "let vhold = v(out2)", "wrdata sweep_op2.dat vhold", "destroy all"]
    lines += ["alter vdiff dc = 0", shift_loop(shifts, ["op", "echo \"shift $shift $&v(out2)\" >> shift.txt"])]
    return head("OP2 null, input offset against hold voltage", header, netlist) + f"""
{FAST_DC}
{supply(vin)}
xload   ib1 ib1 vdd vdd {SINK_LOAD}
vdiff   inp inn2 0
xop2    inp inn2 out2 out2 vref vref 0 0 ib2 vdd 0 op2
{wire_loads(["out2"])}

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(lines)}
.endc
.end
"""


def transfer_op2(header, netlist, vin, runs):
    """OP2's transfer with its hold frozen, one DC sweep for each OP2 state.

    A 1 Gohm to 10 Mohm divider from out2 to inn2 closes a DC loop of gain 101,
    so sweeping the divider's foot walks the output across its range while
    V(inp) - V(inn2) is the input that OP2 needs there. The divider draws under
    1 nA, against the 12 uA of OP2's output stage. Each run sets its threshold
    shift on xinp and the hold level that OP2 nulled to with it.
    """
    beta = DIVIDER_BOTTOM / (DIVIDER_TOP + DIVIDER_BOTTOM)
    low, high, step = vin - beta * 0.95 - 1e-3, vin + 1e-3, beta * 0.01
    body = [f"let base = {SHIFT_OP2}", "set base = \"$&base\""]
    for index, (shift, level) in enumerate(runs):
        body += [
            f"let shifted = ($base) + {shift:.6g}",
            f"alter {SHIFT_OP2} = $&shifted",
            f"alter vadj dc = {level:.6f}",
            f"dc vbot {low:.6e} {high:.6e} {step:.6e}",
            "let vout = v(out2)",
            "let vneed = v(inp) - v(inn2)",
            f"wrdata transfer_{index}.dat vout vneed",
            "destroy all",
        ]
    return head("OP2 transfer, input needed at each output level", header, netlist) + f"""
{FAST_DC}
{supply(vin)}
xload   ib1 ib1 vdd vdd {SINK_LOAD}
xop2    inp inn2 out2 adjp vref vref 0 0 ib2 vdd 0 op2
vadj    adjp 0 0.4
rtop    out2 inn2 {DIVIDER_TOP:.0e}
rbottom inn2 bottom {DIVIDER_BOTTOM:.0e}
vbot    bottom 0 0
{wire_loads(["out2"])}

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(body)}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Hold network
# -----------------------------------------------------------------------------

def hold_alone(header, netlist, drives):
    """Hold networks opened at OPEN, each closed around its own OP2.

    Each OP2 input carries the offset that nulls it at one hold level, as in
    the null OP2 step, so each hold opens at its level with its real driver
    behind it. A last copy, nulled with no offset, takes the bench's extra
    charge at CALIBRATION, which gives the hold node's capacitance.
    """
    lines = []
    saves = []
    for index, offset in enumerate(list(drives) + [0.0]):
        tag = f"_{index}"
        lines += [
            f"vshunt{tag}   shunt{tag} 0 {VIN_LOW}",
            f"rsource{tag}  shunt{tag} inp{tag} 100",
            f"csource{tag}  inp{tag} 0 1p",
            f"xbias{tag}    ib1{tag} ib2{tag} vref{tag} vdd 0 bias",
            f"xload{tag}    ib1{tag} ib1{tag} vdd vdd {SINK_LOAD}",
            f"vdiff{tag}    inp{tag} inn2{tag} {offset:.6e}",
            f"xop2{tag}     inp{tag} inn2{tag} out2{tag} holdp{tag} holdn{tag} vref{tag} 0 0 ib2{tag} vdd 0 op2",
            f"xhold{tag}    out2{tag} vref{tag} ctl holdp{tag} holdn{tag} vdd 0 hold",
            wire_loads(["out2", "vref", "hold2p", "hold2n"], tag, {"hold2p": "holdp", "hold2n": "holdn"}),
            "",
        ]
        saves += [f"v(holdp{tag})", f"v(holdn{tag})"]
    lines += extra_charge(f"holdp_{len(drives)}", 1, CALIBRATION)
    return head("hold network alone, pedestal and droop", header, netlist) + f"""
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
vsupply vdd 0 {{vdd}}
vctl    ctl_d 0 pwl(0 {{vdd}} {OPEN:.6e} {{vdd}} {OPEN + 1e-9:.6e} 0)
rctl    ctl_d ctl 1k

{chr(10).join(lines)}

.control
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
tran 5n {HOLD_ALONE_STOP:.6e}
wrdata hold_alone.dat {' '.join(saves)}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Amplify phase and noise
# -----------------------------------------------------------------------------

def amplify(header, netlist, vin, trim):
    """OP1 in the amplify phase, hold closed at its trim: gain at DC and .noise."""
    return head("amplify phase, gain at DC and input noise", header, netlist) + f"""
* KLU gives wrong .noise results, so the Sparse solver is used
.options sparse
{supply(vin, "dc {vin} ac 1")}
xcore   inp fb out adjin vref corr1 ib1 vdd 0 az_core
xfb     out fb 0 0 fbnet
cload   out 0 10p
xop2    inp inp out2 vref vref vref 0 0 ib2 vdd 0 op2

* hold closed onto its trim, found by the adjust sweep
vadjin  adjin 0 {trim:.6f}
vcorr1  corr1_d 0 {{vdd}}
rcorr1  corr1_d corr1 1k

.control
set wr_singlescale
set wr_vecnames
op
echo "trim $&v(inp) $&v(fb)" > trim.txt
destroy all
ac lin 1 10 10
let gain = mag(v(out))
echo "gain $&gain" > gain.txt
destroy all
noise v(out) vshunt dec 20 1k 1meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
"""


def selector_kick(header, netlist, vin, trim):
    """OP1 in the amplify phase while the input selector lets go of fb.

    OP1's hold is closed onto its trim, so only the selector's charge moves
    the input error. OP2 runs open loop with its inputs on inp and fb, as in
    the hold bench before its next null step.
    """
    return head("input selector kick at OP1's input", header, netlist) + f"""
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
{supply(vin)}
xcore   inp fb out adjin vref corr1 ib1 vdd 0 az_core
xfb     out fb 0 0 fbnet
cload   out 0 10p
xsel    inp fb inn2 short2 sense1 vdd 0 insw
xop2    inp inn2 out2 vref vref vref 0 0 ib2 vdd 0 op2

* wire loads of the top level
{wire_loads(["inp", "out", "fb", "out2", "vref", "inn2", "ib1", "ib2"])}

* hold closed onto its trim, selector from sense to short
vadjin  adjin    0 {trim:.6f}
vcorr1  corr1_d  0 {{vdd}}
rcorr1  corr1_d  corr1 1k
vsense1 sense1_d 0 pwl(0 {{vdd}} {KICK_AT:.6e} {{vdd}} {KICK_AT + 1e-9:.6e} 0)
rsense1 sense1_d sense1 1k
vshort2 short2_d 0 pwl(0 0 {KICK_AT + KICK_SHORT:.6e} 0 {KICK_AT + KICK_SHORT + 1e-9:.6e} {{vdd}})
rshort2 short2_d short2 1k

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(fb)
tran 5n {KICK_STOP:.6e}
let verr = v(inp) - v(fb)
wrdata kick.dat verr
.endc
.end
"""


def ratio(header, netlist, vin):
    return head("divider ratio at the output of the hold bench", header, netlist) + f"""
vout out 0 {20 * vin}
xfb  out fb 0 0 fbnet

.control
op
echo "ratio $&v(fb) $&v(out)" > ratio.txt
.endc
.end
"""


def noise_op2(header, netlist, vin):
    """OP2's input noise in the null OP2 step, its hold closed."""
    return head("OP2 input noise in the null step", header, netlist) + f"""
* KLU gives wrong .noise results, so the Sparse solver is used
.options sparse
{supply(vin)}
xload   ib1 ib1 vdd vdd {SINK_LOAD}
vnoise  inn2 inp dc 0 ac 1
xop2    inp inn2 out2 holdp holdn vref 0 0 ib2 vdd 0 op2
xhold   out2 vref null2 holdp holdn vdd 0 hold
vnull2  null2_d 0 {{vdd}}
rnull2  null2_d null2 1k
{wire_loads(["out2"])}

.control
set wr_singlescale
set wr_vecnames
noise v(out2) vnoise dec 20 1k 10meg
setplot noise1
wrdata noise_op2.dat inoise_spectrum
.endc
.end
"""
