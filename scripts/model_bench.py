#!/usr/bin/env python3
"""Model benches: block simulations at the corner, then the real-number model against them and against
the converter on its DC inputs."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from scripts import adc_codes, amp_settle, spectrum

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
LSB = 1.6 / 1024
SAMPLE_RATE = 5e6
SINE_COUNT = 4096
SINE_BIN = 2047                      # coherent, near Nyquist
SINE_LEVEL_DBFS = -0.5
RAMP_PER_CODE = 16
SEED = 1
MSB2_STEP = 0.4                      # V at the stage-2 input, the largest capacitor's step
CF_UNITS = 2                         # feedback capacitor, in stage-1 units


class BenchError(Exception):
    pass


# DECKS
# ngspice lowers the case of a d_cosim path, so a deck reaches the project through a link of a
# lower-case name in its run folder, never by the project's own path.
ROOT_LINK = "project"


def inline(path):
    """A deck's text with its relative includes written in, so that it runs from any folder."""
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found and not os.path.isabs(found.group(1)):
            lines.extend(inline(path.parent / found.group(1)))
        else:
            lines.append(line.replace("$ROOT", ROOT_LINK))
    return lines


def deck(source, header, netlist, drop=(), control=None):
    """A runnable deck: title, the corner's header and cells, then the source deck's body.

    drop removes lines that start with any of its strings; control replaces the .control block."""
    lines = inline(ROOT / source)
    body = [line for line in lines[1:] if not any(line.strip().lower().startswith(d) for d in drop)]
    if control is not None:
        start = next(k for k, line in enumerate(body) if line.strip().lower() == ".control")
        end = next(k for k, line in enumerate(body) if line.strip().lower() == ".endc")
        body = body[:start] + control.strip().splitlines() + body[end + 1:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run(folder, name, text):
    """Write a deck, run ngspice on it with one thread and return its log, failing on any simulator error."""
    link = folder / ROOT_LINK
    if not link.is_symlink():
        link.symlink_to(ROOT, target_is_directory=True)
    # A co-simulation that cannot open its program leaves ngspice waiting for it, so the program is
    # looked for first, under the lower-case name that ngspice will use.
    for program in re.findall(r'sim_args=\["([^"]+)"', text):
        if not (folder / program.lower()).is_file():
            raise BenchError(f"{name}: the co-simulation program {program.lower()} is missing")
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[:1] or code}), see {name}.log")
    return text


def printed(log, name):
    """The value a deck printed as 'name = number'; one line exactly."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = number', found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


# BLOCK SIMULATIONS
NOISE_CONTROL = """
.control
* Output noise at the stage-2 MSB plates, so that the sampling gates' bandwidth is included. Below
* 100 kHz the bench's 1 GOhm DC path dominates, and the reset in every conversion removes it.
noise v(lp5, ln5) vtdp dec 20 100k 10g
setplot noise2
let amp_noise_mv = onoise_total * 1e3
echo "amp_noise_mv = $&amp_noise_mv"
.endc
"""


def blocks(folder, header, netlist):
    """Logs of the block simulations of the model's parameters, run one after another so that a bench
    holds one core."""
    decks = {
        "amp_replay": deck("benches/amp_replay.sp", header, netlist),
        "cmp_offset": deck("benches/cmp_offset.sp", header, netlist, drop=(".param mc_mm_switch",)),
        "cmp_noise": deck("benches/cmp_noise.sp", header, netlist),
        "dac2_decision": deck("benches/dac2_decision.sp", header, netlist),
        "amp_noise": deck("benches/amp_loop.sp", header, netlist, control=NOISE_CONTROL),
        "array_caps": deck("benches/array_caps.sp", header, netlist),
    }
    return {name: run(folder, name, text) for name, text in decks.items()}


def parameters(folder, logs):
    """Model parameters at this corner from the block simulations."""
    time, phase, output, ideal = amp_settle.load(folder / "amp_replay.dat")
    steps = [amp_settle.settle(time, output, begin, end, hold=amp_settle.WINDOW)
             for begin, end in amp_settle.windows(time, phase)]
    positive = [s for s in steps if s[0] > 0]
    negative = [s for s in steps if s[0] < 0]
    if len(positive) != 1 or len(negative) != 1:
        raise BenchError("expected one positive and one negative amplifier step")
    (final_pos, settle_pos), (final_neg, settle_neg) = positive[0], negative[0]

    caps = logs["array_caps"]
    c1 = [printed(caps, f"c1_vb1{k}") for k in (3, 2, 1, 0)] + [printed(caps, "c1_vb1d")]
    c2 = [printed(caps, f"c2_vb2{k}") for k in (5, 4, 3, 2, 1, 0)] + [printed(caps, "c2_vb2d")]
    c1_top = printed(caps, "c1_vt1")
    c2_top = printed(caps, "c2_vt2")
    kt = BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)

    # The final values are what stage 2 samples at the end of the converter's window, where the model's
    # exponential has long settled. The step rings, so its time constant is the one pole's that settles
    # to the same band in the same time. Each side samples kT/C on its whole top plate, so the
    # differential variance is twice that. While stage 1 decides, Cf also hangs on its top plate.
    return {
        "gain": 8 * (final_pos - final_neg) / (2 * ideal),
        "tau_ns": max(settle_pos, settle_neg) / math.log(1 / amp_settle.TOLERANCE) * 1e9,
        "amp_offset_mv": (final_pos + final_neg) / 2 * 1e3,
        "amp_noise_mv": printed(logs["amp_noise"], "amp_noise_mv"),
        "cmp1_offset_mv": printed(logs["cmp_offset"], "offset_mv"),
        "cmp2_offset_mv": printed(logs["cmp_offset"], "offset_mv"),
        "cmp1_noise_mv": printed(logs["cmp_noise"], "noise_mv"),
        "cmp2_noise_mv": printed(logs["cmp_noise"], "noise_mv"),
        "ktc1_uv": math.sqrt(2 * kt / (c1_top * 1e-15)) * 1e6,
        "ktc2_uv": math.sqrt(2 * kt / (c2_top * 1e-15)) * 1e6,
        "c1": c1,
        "c1_parasitic": c1_top - sum(c1) + CF_UNITS * c1[-1],
        "c2": c2,
        "c2_parasitic": c2_top - sum(c2),
        "dac2_scale": 1 - printed(logs["dac2_decision"], "msb_error_mv") * 1e-3 / MSB2_STEP,
    }


# MODEL
def model_arguments(values, noise):
    """Plusargs of the model: the block figures, the capacitors by bit and the noise switch."""
    arguments = [f"+{name}={values[name]:.6g}" for name in MODEL_FIGURES]
    for stage, bits in (("c1", 4), ("c2", 6)):
        caps = values[stage]
        arguments += [f"+{stage}_{bit}_ff={caps[bits - 1 - bit]:.6g}" for bit in range(bits)]
        arguments.append(f"+{stage}_total_ff={sum(caps):.6g}")
        arguments.append(f"+{stage}_parasitic_ff={values[stage + '_parasitic']:.6g}")
    return arguments + [f"+noise={int(noise)}", f"+seed={SEED}"]


def run_model(folder, name, inputs, values, noise):
    """Codes of the model for a list of differential inputs in volts, one sample each."""
    (folder / f"{name}.in").write_text("".join(f"{value:.9f}\n" for value in inputs))
    codes = folder / f"{name}.codes"
    codes.unlink(missing_ok=True)
    command = ["vvp", "-n", str(ROOT / "build/model/model_run.vvp"), f"+inputs={name}.in", f"+codes={name}.codes"]
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(command + model_arguments(values, noise), cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not codes.exists():
        raise BenchError(f"{name}: the model failed, see {name}.log")
    found = codes.read_text().split()
    if len(found) != len(inputs):
        raise BenchError(f"{name}: {len(inputs)} inputs gave {len(found)} codes")
    return spectrum.record([int(code) for code in found])


MODEL_FIGURES = ("gain", "tau_ns", "amp_offset_mv", "amp_noise_mv", "cmp1_offset_mv", "cmp1_noise_mv",
                 "cmp2_offset_mv", "cmp2_noise_mv", "ktc1_uv", "ktc2_uv", "dac2_scale")
NOISE_NOTE = ("note: the noise is an estimate from .noise, because ngspice has no periodic noise analysis "
              "and its devices are silent in transient")


def stage_gain(values):
    """The inter-stage gain that the stage-2 decisions see: the amplifier's gain over the DAC's scale."""
    return values["gain"] / values["dac2_scale"]


def show(values):
    for name in MODEL_FIGURES:
        print(f"{name} = {values[name]:.6g}")


def sine_inputs():
    amplitude = 0.8 * 10 ** (SINE_LEVEL_DBFS / 20)
    phase = 2 * np.pi * SINE_BIN * np.arange(SINE_COUNT) / SINE_COUNT
    return amplitude * np.sin(phase + 0.5)


def ramp_inputs():
    """A slow ramp from two codes below the range to two codes above it, RAMP_PER_CODE samples a code."""
    return np.arange(-0.8 - 2 * LSB, 0.8 + 2 * LSB, LSB / RAMP_PER_CODE)


def model_sndr(folder, header, netlist):
    values = parameters(folder, blocks(folder, header, netlist))
    show(values)
    print(f"stage_gain = {stage_gain(values):.6g}")

    codes = run_model(folder, "sine", sine_inputs(), values, noise=True)
    sndr, level = spectrum.sndr(codes, SINE_BIN)
    print(f"sine_mhz = {SINE_BIN / SINE_COUNT * SAMPLE_RATE / 1e6:.4f}")
    print(f"signal_dbfs = {level:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    np.savetxt(folder / "sine_codes.txt", codes, fmt="%d")

    dnl, inl, missing = spectrum.linearity(run_model(folder, "ramp", ramp_inputs(), values, noise=False), RAMP_PER_CODE)
    print(f"dnl_lsb = {np.abs(dnl).max():.3f}")
    print(f"inl_lsb = {np.abs(inl).max():.3f}")
    print(f"missing_codes = {missing.size}")
    np.savetxt(folder / "linearity.txt", np.column_stack([np.arange(1, 1023), dnl, inl[1:]]), fmt="%.4f")
    print(NOISE_NOTE)


def nearest_transitions(folder, inputs, values, span=3.0, steps=600):
    """Distance in LSB from each input to the nearest code transition of the noiseless model."""
    offsets = np.linspace(-span, span, steps + 1) * LSB
    sweep = np.concatenate([value + offsets for value in inputs])
    codes = run_model(folder, "transitions", sweep, values, noise=False).reshape(len(inputs), -1)
    distances = []
    for row in codes:
        changes = np.flatnonzero(np.diff(row) != 0)
        if changes.size == 0:
            raise BenchError("no code transition within the sweep")
        edges = (offsets[changes] + offsets[changes + 1]) / 2
        distances.append(np.abs(edges).min() / LSB)
    return distances


def dc(folder, header, netlist):
    """The converter on the eight DC inputs, then the model on the same inputs with its noise off.

    The converter's figures are printed first, so that they stand in the log whatever the model does."""
    converter = run(folder, "adc_dc", deck("benches/adc_dc.sp", header, netlist))
    pairs = adc_codes.converted(folder, float(os.environ["SIGNOFF_VDD"]))
    for name in ("power_mw", "guard_ns"):
        print(f"{name} = {printed(converter, name):.6g}")
    adc_codes.show(pairs)

    values = parameters(folder, blocks(folder, header, netlist))
    show(values)
    inputs = [vin for vin, _ in pairs]
    model = run_model(folder, "dc", inputs, values, noise=False)
    distances = nearest_transitions(folder, inputs, values)
    for number, (modelled, distance) in enumerate(zip(model, distances), 1):
        print(f"model_{number} = {modelled}")
        print(f"transition_{number}_lsb = {distance:.3f}")
    print(f"agree_lsb = {max(abs(code - modelled) for (_, code), modelled in zip(pairs, model))}")
    print(NOISE_NOTE)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("sndr", "dc"):
        sys.exit("usage: model_bench.py sndr|dc")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    {"sndr": model_sndr, "dc": dc}[sys.argv[1]](folder, header, netlist)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, BenchError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
