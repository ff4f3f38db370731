#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import Loop, Stage, run
from model.spectrum import tone_dbfs, coherent_frequency

FS = 64e6
SAMPLES = 2 ** 15
RIPPLE_V = 0.05
RIPPLE_HZ = 100e3
SIGNAL_HZ = 37e3
SIGNAL_V = 1e-3                         # -60 dBFS
SEED = 1
TIE_OFFSET_V = 1e-6                     # only breaks exact ties

# OTA, CMFB, side of each of the two Ci units, Ci wire, Cs side, Cs bottom plate (as the loop benches)
STAGES = {
    "int1": ("ota1", "cmfb1", 15.58, "30f", 15.58, "15f"),
    "int2": ("ota2", "cmfb2", 11.02, "15f", 11.02, "7.51f"),
}

SIGNAL_PATH = [
    ("xinp", "nfet_01v8_lvt"), ("xinn", "nfet_01v8_lvt"),
    ("xtail", "nfet_01v8"), ("xtailcm", "nfet_01v8"),
    ("xtopp", "pfet_01v8"), ("xtopp2", "pfet_01v8"), ("xtopn", "pfet_01v8"), ("xtopn2", "pfet_01v8"),
    ("xpcp", "pfet_01v8"), ("xpcn", "pfet_01v8"),
    ("xncp", "nfet_01v8_lvt"), ("xncn", "nfet_01v8_lvt"),
    ("xsinkp", "nfet_01v8"), ("xsinkn", "nfet_01v8"),
]

FIXTURE = """
* {stage} INTEGRATION PHASE: Cs through two switches from the bottom-plate source, Ci in feedback
.subckt fix_{stage} gp gn outp outn botp botn vcm vdd
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota gp gn outp outn cmc vbp vbpc vbnc vbn vcmb vdd 0 {ota}
xcmfb outp outn cmc vcm vbn 0 vdd vdd 0 vdd 0 {cmfb}
xdc outp outn cmc vcm vbn cmdc
xcip1 gn outp sky130_fd_pr__cap_mim_m3_1 w={ci} l={ci}
xcip2 gn outp sky130_fd_pr__cap_mim_m3_1 w={ci} l={ci}
xcin1 gp outn sky130_fd_pr__cap_mim_m3_1 w={ci} l={ci}
xcin2 gp outn sky130_fd_pr__cap_mim_m3_1 w={ci} l={ci}
ccip outp 0 {ci_wire}
ccin outn 0 {ci_wire}
rcip outp gn 10g
rcin outn gp 10g
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w={cs} l={cs}
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w={cs} l={cs}
ccsp bp 0 {cs_wire}
ccsn bn 0 {cs_wire}
rtp gn tp 350
rbp bp botp 350
rtn gp tn 350
rbn bn botn 350
ctp tp 0 2f
ctn tn 0 2f
.ends fix_{stage}

* {stage} SUPPLY, VCM AT VDD/2, BOTTOM-PLATE SOURCES
vsup_{stage} sup_{stage} 0 dc {{vdd}} ac 1
rsup_{stage} sup_{stage} vdd_{stage} 0.5
rcmh_{stage} sup_{stage} cmd_{stage} 2k
rcml_{stage} cmd_{stage} 0 2k
rcm_{stage} cmd_{stage} vcm_{stage} 20
vinp_{stage} inp_{stage} vcm_{stage} dc 0 ac 0
vinn_{stage} inn_{stage} vcm_{stage} dc 0 ac 0 180
rinp_{stage} inp_{stage} botp_{stage} 100
rinn_{stage} inn_{stage} botn_{stage} 100
x{stage} gp_{stage} gn_{stage} outp_{stage} outn_{stage} botp_{stage} botn_{stage} vcm_{stage} vdd_{stage} fix_{stage}
"""

OPERATING_POINT = """
let in_cm = (v(gp_{stage}) + v(gn_{stage}))/2
let out_cm = (v(outp_{stage}) + v(outn_{stage}))/2
let margin = 1
{margins}
let op_ok = abs(in_cm - v(vcm_{stage})) lt 0.02 and abs(out_cm - v(vcm_{stage})) lt 0.02 and margin gt 0.05
echo "{stage}_in_cm_v = $&in_cm"
echo "{stage}_out_cm_v = $&out_cm"
let vcm = v(vcm_{stage})
echo "{stage}_vcm_v = $&vcm"
echo "{stage}_sat_margin_v = $&margin"
echo "{stage}_op_ok = $&op_ok"
"""

MARGIN = ("let margin = min(margin, abs(@m.x{stage}.xota.{device}.msky130_fd_pr__{model}[vds])"
          " - abs(@m.x{stage}.xota.{device}.msky130_fd_pr__{model}[vdsat]))")


def deck(header, netlist):
    lines = [
        "Knisto supply coupling of both OTAs at 100 kHz",
        f".include {header}",
        f".include {netlist}",
        "",
        "* The integrator switches are plain resistors at their 350 ohm budget, and 10 Gohm across",
        "* each Ci and each CMFB sense cap (the latter in series with the voltage that cap holds)",
        "* give a DC operating point. Both are open at 100 kHz.",
        ".subckt cmdc outp outn cmc vcm vcmb r=10g",
        "ep outp hp vcm vcmb 1",
        "rp hp cmc {r}",
        "en outn hn vcm vcmb 1",
        "rn hn cmc {r}",
        ".ends cmdc",
    ]
    for stage, (ota, cmfb, ci, ci_wire, cs, cs_wire) in STAGES.items():
        lines.append(FIXTURE.format(stage=stage, ota=ota, cmfb=cmfb, ci=ci, ci_wire=ci_wire, cs=cs, cs_wire=cs_wire))

    lines += [".control", "set num_threads=1", "op"]
    for stage in STAGES:
        margins = "\n".join(MARGIN.format(stage=stage, device=device, model=model) for device, model in SIGNAL_PATH)
        lines.append(OPERATING_POINT.format(stage=stage, margins=margins))

    # The same instances take both runs, so the coupling and the gain come from one mismatch draw.
    lines.append(f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}")
    for stage in STAGES:
        lines.append(f"let supply = mag(v(outp_{stage}) - v(outn_{stage}))")
        lines.append(f'echo "{stage}_supply_out = $&supply"')
    for stage in STAGES:
        lines += [f"alter @vsup_{stage}[acmag] = 0",
                  f"alter @vinp_{stage}[acmag] = 0.5",
                  f"alter @vinn_{stage}[acmag] = 0.5"]
    lines.append(f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}")
    for stage in STAGES:
        lines.append(f"let signal = mag(v(outp_{stage}) - v(outn_{stage}))")
        lines.append(f'echo "{stage}_signal_gain = $&signal"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def fail(message):
    print(f"ripple: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "ripple.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    # SUPPLY COUPLING
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ripple_ngspice.log").write_text(log)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see ripple_ngspice.log")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        fail(f"ngspice: {errors[0].strip()}")

    values = figures(result.stdout)
    coupling = {}
    for stage in STAGES:
        names = [f"{stage}_{name}" for name in
                 ("in_cm_v", "out_cm_v", "vcm_v", "sat_margin_v", "op_ok", "supply_out", "signal_gain")]
        missing = [name for name in names if name not in values or not math.isfinite(values[name])]
        if missing:
            fail(f"no figure {', '.join(missing)} in ripple_ngspice.log")
        for name in names[:4]:
            print(f"{name} = {values[name]:.6g}")
        if values[f"{stage}_op_ok"] != 1:
            fail(f"{stage} operating point out of range (common mode within 20 mV of VCM,"
                 " signal-path devices 50 mV above vdsat)")
        if values[f"{stage}_signal_gain"] <= 0:
            fail(f"{stage} has no signal gain")
        coupling[stage] = values[f"{stage}_supply_out"] / values[f"{stage}_signal_gain"]

    # RIPPLE IN THE MODEL
    # A -60 dBFS sine keeps the loop out of the idle patterns of a DC input, which can absorb a
    # small ripple at INT2. No harmonic of it falls in the tone's lobe. Both couplings are taken
    # in phase, since their signs follow independent mismatch draws.
    ripple_hz = coherent_frequency(RIPPLE_HZ, FS, SAMPLES)
    signal_hz = coherent_frequency(SIGNAL_HZ, FS, SAMPLES)
    x = SIGNAL_V * np.sin(2 * np.pi * signal_hz / FS * np.arange(SAMPLES))
    loop = Loop(int1=Stage(ripple_v=RIPPLE_V * coupling["int1"]), int2=Stage(ripple_v=RIPPLE_V * coupling["int2"]),
                ripple_hz=ripple_hz, comparator_offset_v=TIE_OFFSET_V)
    trace = run(loop, x, seed=SEED)
    tone = tone_dbfs(trace.y, FS, ripple_hz)
    if not math.isfinite(tone):
        fail("the tone measurement is not a number")

    for stage in STAGES:
        print(f"{stage}_supply_coupling = {coupling[stage]:.6g}")
        print(f"{stage}_supply_coupling_db = {20 * math.log10(coupling[stage]):.2f}")
    print(f"tone_dbfs = {tone:.2f}")


if __name__ == "__main__":
    main()
