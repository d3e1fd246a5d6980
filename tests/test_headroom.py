# -----------------------------------------------------------------------------
# test_headroom.py  saturation margins at the supply's low end
# -----------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def corner_files(process, level):
    """Model files of one process corner, poly and MIM at level."""
    return [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{level}.spice",
        f"continuous/parameters_cap_{level}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"rescap/res_{level}__cap_{level}.spice",
        f"rescap/res_{level}__cap_{level}__lin.spice",
    ]


# the sign-off corners ss_cold and ff_hot, both at 1.7 V
CORNERS = {"ss_cold": (corner_files("ss", "high"), -40), "ff_hot": (corner_files("ff", "low"), 125)}

CELLS = ["bias", "op1", "hold", "az_core", "fbnet", "op2"]

# tail devices, each must keep MARGIN of vds above its vdsat
DEVICES = {
    "op1 adjust tail": "@m.xcore.xop1.xadjust_tail.msky130_fd_pr__pfet_01v8",
    "op1 input tail": "@m.xcore.xop1.xtail.msky130_fd_pr__pfet_01v8",
    "op2 adjust tail": "@m.xop2.xadjust_tail.msky130_fd_pr__pfet_01v8",
    "op2 input tail": "@m.xop2.xtail.msky130_fd_pr__pfet_01v8",
}
MARGIN = 0.05


def deck(offset, vin=0.005, corner="ss_cold", devices=DEVICES):
    files, temp = CORNERS[corner]
    lines = [f"* saturation margins at {corner}, 1.7 V"]
    lines += [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {MODELS / name}" for name in files]
    lines += [f".temp {temp}", ".param vdd=1.7"]
    lines += [f".include {ROOT / 'ip' / (cell + '.spice')}" for cell in CELLS]
    lines += [
        "vsupply vdd 0 {vdd}",
        f"vshunt  inp 0 {vin}",
        "xbias   ib1 ib2 vref vdd 0 bias",
        "xcore   inp fb out adjin vref vdd ib1 vdd 0 az_core",
        "xfb     out fb 0 0 fbnet",
        "cload   out 0 10p",
        f"vadj1   adjin vref {offset}",
        "xop2    inp inp out2 adjp2 vref vref 0 0 ib2 vdd 0 op2",
        f"vadj2   adjp2 vref {offset}",
        ".control",
        "op",
        "print v(inp)-v(fb)",
    ]
    for name, device in devices.items():
        key = name.replace(" ", "_")
        lines.append(f"print {device}[vds] {device}[vdsat]")
        lines.append(f"echo \"device {key}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder):
    """Standard output of ngspice on the deck text, which must succeed."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    (folder / "headroom.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def run(offset, folder, corner="ss_cold", devices=DEVICES):
    output = simulate(deck(offset, corner=corner, devices=devices), folder)
    values = {}
    pending = {}
    for line in output.splitlines():
        match = re.match(r"\s*(@\S+)\[(vds|vdsat)\]\s*=\s*(\S+)", line)
        if match:
            pending[match.group(2)] = abs(float(match.group(3)))
        match = re.match(r"device (\S+)", line)
        if match:
            assert set(pending) == {"vds", "vdsat"}, f"no operating point for {match.group(1)}"
            values[match.group(1)] = dict(pending)
            pending = {}
    assert len(values) == len(devices), output[-2000:]
    return values


# OP1's input pair and every cascode of its first stage, with the sinks and
# sources they stand on, at 5 mV common mode. The hold stops at vref - 50 mV,
# because a lower one asks OP1 for a negative output at 5 mV and rails it.
OP1 = "@m.xcore.xop1.x{}.msky130_fd_pr__{}"
FIRST_STAGE = {
    f"op1 {name}": OP1.format(name, model)
    for name, model in [
        ("inp", "pfet_01v8"), ("inn", "pfet_01v8"),
        ("sink_in", "nfet_01v8"), ("sink_out", "nfet_01v8"),
        ("cascode_in", "nfet_01v8"), ("cascode_out", "nfet_01v8"),
        ("source_in", "pfet_01v8"), ("source_out", "pfet_01v8"),
        ("pcascode_in", "pfet_01v8"), ("pcascode_out", "pfet_01v8"),
    ]
}


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
@pytest.mark.parametrize("offset", [-0.05, 0.0, 0.25])
def test_first_stage_stays_saturated(corner, offset, tmp_path):
    for name, point in run(offset, tmp_path, corner, FIRST_STAGE).items():
        assert point["vds"] > point["vdsat"] + MARGIN, f"{name} at {corner}, holdp = vref {offset:+} V: {point}"


@pytest.mark.parametrize("offset", [-0.25, 0.25])
def test_tails_stay_saturated(offset, tmp_path):
    for name, point in run(offset, tmp_path).items():
        assert point["vds"] > point["vdsat"] + MARGIN, f"{name} at holdp = vref {offset:+} V: {point}"


# OP1's adjust range over the hold window at ss_cold, as planned: at least
# 13 mV each way. The shunt sits at 35 mV so that the output stays off both
# rails over the whole range.
RANGE_MV = 13.0


def input_error(offset, folder):
    output = simulate(deck(offset, vin=0.035), folder)
    match = re.search(r"v\(inp\)-v\(fb\)\s*=\s*(\S+)", output)
    assert match, output[-2000:]
    return float(match.group(1)) * 1e3


def test_op1_adjust_range(tmp_path):
    # a rise of holdp lowers the input error that the loop holds
    low = input_error(-0.25, tmp_path)
    high = input_error(0.25, tmp_path)
    assert low >= RANGE_MV, f"holdp at vref - 0.25 V: {low:+.2f} mV"
    assert high <= -RANGE_MV, f"holdp at vref + 0.25 V: {high:+.2f} mV"
