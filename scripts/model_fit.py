"""Fits the real-number model of Abemux to transistor runs at one corner, and compares the two."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spectrum
from wave import WaveError, read, run, scale

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "rtl/abemux_sequencer.sv", ROOT / "model/abemux_model.sv", ROOT / "model/abemux_model_bench.sv"]

SOURCE_OHM = 50.0
CENTRE = 0.45
FORCED = 100e-6
GATE_CURRENT = 5e-6
# The sinks' capacitance rises steeply below 0.25 V, so the AC runs are close there.
AC_LEVELS = (0.2, 0.225, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55, 0.65, 0.7)
CAPACITANCE_BAND = (10e6, 1e9)
TRACKING_BAND = (1e6, 2e9)
TONE = 100e6
AMPLITUDE = 0.2
TONE_START, TONE_PERIODS, TONE_STEP = 10e-9, 2, 20e-12
SETTLED = 5e-5

# Delay transient, times in ns: power-down at PD, wake at WAKE, path A on at ON, its sinks one clock later.
# The sequencer turns a source on 40 to 50 ns after pd falls and its sinks a clock later. At slow_hot the sink
# bias needs 44 ns to come within 5% of its step, so the bias gets 70 ns here and both wake times are measured
# in full.
PD, WAKE, ON, END = 1.0, 26.0, 96.0, 122.0
EDGE = 0.1
WAKE_BAND = 0.05

# Model runs, times in ns
MODEL_START, MODEL_SETTLE, MODEL_PERIODS, MODEL_SAMPLE_PS = 200.0, 20.0, 4, 10.0
STEP_AMPLITUDE, STEP_LENGTH, STEP_SAMPLE_PS = 0.5e-3, 10.0, 2.0

# Zero block runs
# The test current is forced into one output at a time, and the two directions' difference gives each
# resistance with the switches' offsets cancelled. 20 uA moves the zero node by about 60 mV.
ZERO_FORCED = 20e-6
# Sane ranges of the zero block's figures. The node is planned at about 3 kohm, and a figure outside these
# ranges means a switch that did not close or a node that did not come on.
ZERO_RANGES = {"zero_v": (0.3, 0.6), "node_ohm": (1e3, 1e4), "side_ohm": (10.0, 1e4), "join_ohm": (10.0, 1e5)}
# The model in zero mode, times in ns: path A's pair stands at each case's centre plus and minus its
# amplitude, and zero rises at ZERO_START, or stands high from the start so that the outputs begin at 0 V.
ZERO_CASES = {"bottom": ("zero", 0.2, 0.0), "top": ("zero", 0.7, 0.0), "apart": ("zero", 0.45, 0.25), "leaked": ("wake_zero", 0.45, 0.0)}
ZERO_START, ZERO_LENGTH, ZERO_SAMPLE_PS = 200.0, 200.0, 100.0
PD_FALL = 20.0
ZERO_BAND_V, ZERO_DIFFERENTIAL_V = 0.05, 0.1e-3
# The model's own outputs at the end of the record against zero_v, with no differential left
ZERO_LEFT_V = 1e-6

# The model's bias is off below the specification's lowest supplies and below half the 20 uA reference.
FIXED = {"vdd_min": 1.08, "avdd_min": 3.0, "ibias_min": 10e-6}

SIDES = ("p", "n")
PINS = {"p": "inp_a", "n": "inn_a"}
OUTS = {"p": "outp", "n": "outn"}
SOURCES = {"p": "src_ap", "n": "src_an"}


# Transistor decks

def analog_subckt():
    """abemux_analog as drawn in spice/abemux_analog.spice, less its includes, so the netlist's cells stand under it."""
    text = (ROOT / "spice/abemux_analog.spice").read_text()
    body = re.search(r"(?ims)^\.subckt abemux_analog\b.*?^\.ends\b", text)
    if not body:
        raise WaveError("spice/abemux_analog.spice has no .subckt abemux_analog")
    return body[0]


def core_node(side, name):
    # The core is a flat extraction, so the schematic's xa_p/gate1 is the net xa_p_gate1.
    return f"xdut.xcore.xa_{side}_{name}"


def circuit(vdd):
    """Path A on at mid-range, path B off, with the test currents at zero. Every analysis starts from this state."""
    high = f"{vdd:g}"

    def pwl(start, *events):
        points = [f"0 {start}"]
        level = start
        for time, new in events:
            points += [f"{time:g}n {level}", f"{time + EDGE:g}n {new}"]
            level = new
        return "pwl(" + " ".join(points) + ")"

    gates = "\n".join(f"ggate{stage}_{side} 0 {core_node(side, f'gate{stage}')} gate 0 -{GATE_CURRENT:g}" for side in SIDES for stage in (1, 2))
    return f"""* abemux_analog with the netlist's cells, path A on at 0.45 V
{analog_subckt()}
.include {ROOT}/benches/reference.spice

vdd vdd 0 {{vdd}}
vavdd avdd 0 {{avdd}}
vbench bench 0 {{vdd}}

* Path A behind 50 ohm, driven differentially in AC and by the tone, path B at rest
vlevel level 0 {CENTRE}
vac_p ac_p level dc 0 ac 0.5
vac_n ac_n level dc 0 ac 0.5 180
vtone_p src_ap ac_p dc 0 sin(0 0 {TONE:g})
vtone_n src_an ac_n dc 0 sin(0 0 {TONE:g})
vquiet quiet 0 {CENTRE}
rap src_ap inp_a 50
ran src_an inn_a 50
rbp quiet inp_b 50
rbn quiet inn_b 50
cloadp outp 0 1p
cloadn outn 0 1p
xreference ibias avdd bench_reference

* Controls through kit buffers
* Power-down drops the sources and sinks, asks for the shunt and stops the bias at once, as the clamps do.
* The bias wakes {WAKE - PD:g} ns later, and path A turns on {ON - WAKE:g} ns after that, with its sinks one clock later.
vsrc_a src_a 0 {pwl(high, (PD, 0), (ON, high))}
vsink_a sink_a 0 {pwl(high, (PD, 0), (ON + 10, high))}
vshunt_a shunt_a_in 0 {pwl(0, (PD, high), (ON, 0))}
vbias bias_in 0 {pwl(high, (PD, 0), (WAKE, high))}
xsrc_a src_en_a src_a bench 0 sg13g2_buf_1
xsink_a sink_en_a sink_a bench 0 sg13g2_buf_1
xshunt_a shunt_a shunt_a_in bench 0 sg13g2_buf_1
xsrc_b src_en_b 0 bench 0 sg13g2_buf_1
xsink_b sink_en_b 0 bench 0 sg13g2_buf_1
xshunt_b shunt_b bench bench 0 sg13g2_buf_1
xbias bias_en bias_in bench 0 sg13g2_buf_1

xdut inp_a inn_a inp_b inn_b outp outn src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b
+ 0 bias_en ibias vdd avdd 0 abemux_analog

* Test currents, zero at the operating point
* direction -1 forces {FORCED * 1e6:g} uA into each output and into path B's p midpoint, +1 draws it out.
* gate 1 draws {GATE_CURRENT * 1e6:g} uA from each series gate of path A, which lowers its overdrive.
vdirection direction 0 0
vgate gate 0 0
gforce_p 0 outp direction 0 -{FORCED:g}
gforce_n 0 outn direction 0 -{FORCED:g}
gshunt 0 xdut.xcore.xb_p_mid direction 0 -{FORCED:g}
{gates}
"""


def saved_nodes():
    nodes = ["src_ap", "src_an", "inp_a", "inn_a", "outp", "outn", "level", "direction", "gate", "src_en_a", "shunt_a", "bias_en",
             "xdut.vbp", "xdut.vbn", "xdut.shunt_drive_a", "xdut.xcore.xb_p_mid"]
    return nodes + [core_node(side, name) for side in SIDES for name in ("mid", "gate1", "gate2")]


def deck_op(header, netlist, corner):
    return f"""Abemux model fit, operating point at {corner}
.include "{header}"
.include "{netlist}"
.include circuit.spice
.control
op
wrnodev op.ic
.endc
.end
"""


def deck_runs(header, netlist, corner, vdd):
    ac = " ".join(f"re_{name} im_{name}" for name in ac_names())
    lets = "\n".join(f"let re_{name} = real(v({node}))\nlet im_{name} = imag(v({node}))" for name, node in ac_names().items())
    # Only the run at 0.45 V needs the whole range, for the bandwidth and gate tracking.
    sweeps = {level: "dec 40 1meg 10g" if level == CENTRE else f"dec 20 {CAPACITANCE_BAND[0]:g} {CAPACITANCE_BAND[1]:g}" for level in AC_LEVELS}
    ac_runs = "\n".join(f"alter vlevel dc = {level:g}\nac {sweeps[level]}\n{lets}\nwrdata {ac_table(level)} {ac}\n" for level in AC_LEVELS)
    dc = " ".join(f"v({node})" for node in saved_nodes())
    high = f"{vdd:g}"
    return f"""Abemux model fit, transistor runs at {corner}
.include "{header}"
.include "{netlist}"
.include circuit.spice
.include op.nodeset
.control
* Every analysis starts from the first run's operating point as nodesets, so Newton's first iteration is turned
* on here. Where it fails, ngspice still falls back to the source stepping and transient of the configuration.
optran 1 0 1 10n 10u 0
save {" ".join(saved_nodes())}
set wr_singlescale
set wr_vecnames
op
wrnodev check.ic

{ac_runs}
alter vlevel dc = {CENTRE}

* Ron from opposite currents at the outputs, one sweep each, so the tables have a monotonic scale
alter vdirection dc = -1
dc vlevel 0.2 0.7 0.05
wrdata ron_in.txt {dc}
alter vdirection dc = 1
dc vlevel 0.2 0.7 0.05
wrdata ron_out.txt {dc}

* Ron at 0.45 V with the series gates lowered
alter vgate dc = 1
dc vdirection -1 1 2
wrdata overdrive.txt {dc}
alter vgate dc = 0
alter vdirection dc = 0

* Sinks off, so the stacks' current goes into the sensors
dc vsink_a {high} 0 -{high}
wrdata stack.txt {dc}

tran 100p {END:g}n
wrdata delays.txt {dc}

* The tone, with every control held where the operating point has it
alter @vsrc_a[pwl] = [ 0 {high} 1 {high} ]
alter @vsink_a[pwl] = [ 0 {high} 1 {high} ]
alter @vshunt_a[pwl] = [ 0 0 1 0 ]
alter @vbias[pwl] = [ 0 {high} 1 {high} ]
alter @vtone_p[sin] = [ 0 {AMPLITUDE:g} {TONE:g} ]
alter @vtone_n[sin] = [ 0 {-AMPLITUDE:g} {TONE:g} ]
tran {TONE_STEP:g} {TONE_START + TONE_PERIODS / TONE + TONE_STEP:g} 0 {TONE_STEP:g}
linearize outp outn
wrdata tone.txt outp outn
.endc
.end
"""


def ac_table(level):
    return f"ac_{round(level * 1000)}mv.txt"


def ac_names():
    names = {}
    for side in SIDES:
        names |= {f"source_{side}": SOURCES[side], f"pin_{side}": PINS[side], f"mid_{side}": core_node(side, "mid"),
                  f"out_{side}": OUTS[side], f"gate1_{side}": core_node(side, "gate1"), f"gate2_{side}": core_node(side, "gate2")}
    return names


def zero_circuit(vdd):
    """The zero block alone with its enable and both shunt drives high, and a test current into each output."""
    return f"""* abemux_zero in zero mode
vdd vdd 0 {vdd:g}
venable zero_en 0 {vdd:g}
vshunt_a shunt_a 0 {vdd:g}
vshunt_b shunt_b 0 {vdd:g}
iforce_p 0 outp dc 0
iforce_n 0 outn dc 0
xzero outp outn zero_en shunt_a shunt_b vdd 0 abemux_zero
"""


def deck_zero(header, netlist, corner):
    saved = "v(outp) v(outn) v(xzero.zero)"
    sweep = f"-{ZERO_FORCED:g} {ZERO_FORCED:g} {ZERO_FORCED:g}"
    return f"""Abemux model fit, zero block at {corner}
.include "{header}"
.include "{netlist}"
.include zero_circuit.spice
.control
set wr_singlescale
set wr_vecnames
dc iforce_p {sweep}
wrdata zero_p.txt {saved}
dc iforce_n {sweep}
wrdata zero_n.txt {saved}
.endc
.end
"""


# ngspice
# Lines that void a run. A failed measure can't occur here, since every figure is taken from the written tables.
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such vector|"
                      r"no such command|unable to open|undefined parameter|singular matrix|cannot open|is not in the circuit|"
                      r"doAnalyses|is not a valid .* line, ignored", re.I | re.M)


def simulate(directory, name, text):
    """Runs a deck in the directory, and raises WaveError with its first offending line when ngspice fails."""
    (directory / f"{name}.sp").write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    found = FAILURES.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise WaveError(f"ngspice failed in {name}.sp ({reason}); see {log}")


def node_voltages(path):
    """{node: volts} of a file written by wrnodev."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    found = {node.lower(): float(value) for node, value in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", text)}
    if not found:
        raise WaveError(f"{path} holds no node voltage")
    return found


def check_netlist(path):
    """The netlist must hold the core as its flat extraction and the other cells of abemux_analog."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    for cell in ("abemux_core", "abemux_bias", "abemux_level_shifter", "abemux_gate_driver", "abemux_zero", "sg13g2_buf_1"):
        if not re.search(rf"(?im)^\.subckt {cell}\s", text):
            raise WaveError(f"{path} does not define {cell}")
    core = re.search(r"(?ims)^\.subckt abemux_core\s.*?^\.ends\b", text)[0]
    if re.search(r"(?im)\sabemux_tswitch\s*$", core):
        raise WaveError(f"{path} holds abemux_core as its schematic, not its extraction")


def check_operating_point(first, again, nodes, tolerance=1e-3):
    """The nodeset runs must find the first run's operating point on the nodes that are measured."""
    for node in nodes:
        node = node.lower()
        if node not in first or node not in again:
            raise WaveError(f"the operating point lacks the node {node}")
        if abs(first[node] - again[node]) > tolerance:
            raise WaveError(f"the operating point moved from {first[node]:.4f} to {again[node]:.4f} V at {node}")


# Measurements

def column(table, name):
    found = table.get(name.lower())
    if found is None:
        raise WaveError(f"a table lacks the column {name}")
    return found


def resistance(into, out_of, near, far):
    """Ohms between two nodes, from tables with the test current forced into and drawn out of the output."""
    drop_into = column(into, near) - column(into, far)
    drop_out_of = column(out_of, near) - column(out_of, far)
    return (drop_out_of - drop_into) / (2 * FORCED)


def fit_polynomial(levels, values, degree, centre=CENTRE):
    """Coefficients c0, c1, ... in (level - centre), and the largest residual relative to the value at centre."""
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if len(levels) <= degree or not np.all(np.isfinite(values)):
        raise WaveError(f"{len(levels)} points can't give a polynomial of degree {degree}")
    coefficients = np.polynomial.polynomial.polyfit(levels - centre, values, degree)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(levels - centre, coefficients) - values))
    return list(coefficients), residual / abs(coefficients[0])


def fit_capacitance_shape(levels, excess, widths=np.linspace(0.005, 0.2, 196)):
    """Slope, curvature, tail and tail width of a capacitance's change from its value at 0.45 V.

    The change is slope x + curvature x^2 + tail (exp(-(v - 0.2) / width) - exp(-0.25 / width)), x = v - 0.45 V,
    as the model has it. Returns the shape and the largest residual in farads.
    """
    levels, excess = np.asarray(levels, float), np.asarray(excess, float)
    if len(levels) < 5:
        raise WaveError("a capacitance's shape needs five or more levels")
    best = None
    for width in widths:
        x = levels - CENTRE
        tail = np.exp(-(levels - 0.2) / width) - np.exp(-(CENTRE - 0.2) / width)
        matrix = np.stack([x, x * x, tail], 1)
        solution = np.linalg.lstsq(matrix, excess, rcond=None)[0]
        error = float(np.max(np.abs(matrix @ solution - excess)))
        if best is None or error < best[0]:
            best = (error, [*solution, width])
    return best[1], best[0]


def overdrive(ohms, lowered_ohms, lowering):
    """Gate overdrive from Ron at two gate-source voltages, lowering volts apart, with Ron in 1/(Vgs - Vt)."""
    if lowering <= 0 or lowered_ohms <= ohms:
        raise WaveError(f"lowering the gate by {lowering * 1e3:.2f} mV took Ron from {ohms:.3f} to {lowered_ohms:.3f} ohm")
    return lowering * lowered_ohms / (lowered_ohms - ohms)


def node_capacitances(frequency, source, pin, mid, out, first, second, band=CAPACITANCE_BAND):
    """Capacitance to ground of the pin, midpoint and output of one side, from the currents of the ladder's resistors.

    Each is the mean over the band of the imaginary part of its admittance over omega. Also returns the largest
    spread of those values from their mean, relative to it.
    """
    omega = 2 * np.pi * np.asarray(frequency)
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(chosen) < 3:
        raise WaveError("the AC run has fewer than three points in the capacitance band")
    admittances = (((source - pin) / SOURCE_OHM - (pin - mid) / first) / pin, ((pin - mid) / first - (mid - out) / second) / mid,
                   ((mid - out) / second) / out)
    found, spread = [], 0.0
    for admittance in admittances:
        farads = (admittance.imag / omega)[chosen]
        mean = float(np.mean(farads))
        if mean <= 0:
            raise WaveError(f"a node capacitance comes out at {mean * 1e15:.1f} fF")
        found.append(mean)
        spread = max(spread, float(np.max(np.abs(farads / mean - 1))))
    return found, spread


def pole_basis(frequency, pole):
    ratio = 1j * np.asarray(frequency) / pole
    return ratio / (1 + ratio)


def fit_tracking(frequency, transfers, band=TRACKING_BAND, poles=np.logspace(6, 10.5, 91)):
    """Two poles common to all gates, and for each side the part of its gates' transfer lost above each pole.

    transfers maps a side to the complex transfers of its gates from their switches' sources. Each transfer is
    T0 - slow * jf/fs / (1 + jf/fs) - fast * jf/ff / (1 + jf/ff), with its own real T0. Returns the poles, the
    gains {side: (slow, fast)} and the largest residual relative to T0.
    """
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    f = np.asarray(frequency)[chosen]
    sides = list(transfers)
    rows = [(side, transfer[chosen]) for side in sides for transfer in transfers[side]]
    count = len(rows) + 2 * len(sides)
    best = None
    for low_index, slow_pole in enumerate(poles):
        slow_basis = pole_basis(f, slow_pole)
        for fast_pole in poles[low_index + 1:]:
            fast_basis = pole_basis(f, fast_pole)
            matrix = np.zeros((2 * len(f) * len(rows), count))
            target = np.zeros(2 * len(f) * len(rows))
            for index, (side, transfer) in enumerate(rows):
                part = slice(2 * len(f) * index, 2 * len(f) * (index + 1))
                block = np.zeros((len(f), count), complex)
                block[:, index] = 1
                where = len(rows) + 2 * sides.index(side)
                block[:, where] = -slow_basis
                block[:, where + 1] = -fast_basis
                matrix[part] = np.vstack([block.real, block.imag])
                target[part] = np.concatenate([transfer.real, transfer.imag])
            solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
            error = np.max(np.abs(matrix @ solution - target))
            if best is None or error < best[0]:
                best = (error, slow_pole, fast_pole, solution)
    error, slow_pole, fast_pole, solution = best
    if slow_pole in (poles[0], poles[-1]) or fast_pole in (poles[0], poles[-1]):
        raise WaveError("a tracking pole lies on the edge of the search")
    gains = {side: tuple(solution[len(rows) + 2 * index:len(rows) + 2 * index + 2]) for index, side in enumerate(sides)}
    return slow_pole, fast_pole, gains, error / np.min(np.abs(solution[:len(rows)]))


def bandwidth(frequency, transfer):
    """-3 dB frequency of a transfer against its value at the first frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, float)
    gain = 20 * np.log10(np.maximum(np.abs(transfer), 1e-300))
    edge = gain[0] - 3
    below = np.flatnonzero(gain < edge)
    if len(below) == 0 or below[0] == 0:
        raise WaveError(f"the transfer does not fall by 3 dB between {frequency[0]:g} and {frequency[-1]:g} Hz")
    index = below[0]
    share = (gain[index - 1] - edge) / (gain[index - 1] - gain[index])
    return float(10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])))


def step_transfer(time, response, amplitude, frequency):
    """Transfer at the given frequencies from a step of the given amplitude, as the transform of its derivative."""
    time, response = np.asarray(time, float), np.asarray(response, float)
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise WaveError("the step response needs three or more samples in time order")
    change = np.diff(response)
    if abs(np.sum(change)) < 0.5 * abs(amplitude):
        raise WaveError(f"the output moved {np.sum(change):.3g} V for a step of {amplitude:.3g} V")
    return np.exp(-2j * np.pi * np.outer(frequency, time[1:])) @ change / amplitude


def step_bandwidth(time, response, amplitude, lowest=1e6, highest=50e9):
    frequency = np.logspace(np.log10(lowest), np.log10(highest), 1000)
    return bandwidth(frequency, step_transfer(time, response, amplitude, frequency))


def crossing(time, values, level, after, rising):
    """The first time after 'after' at which the values pass the level in the given direction, interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values > level
    passes = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if len(passes) == 0:
        raise WaveError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g}")
    index = passes[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def settled_since(time, values, final, band, start, stop):
    """The last time in start to stop at which the values lie outside final plus or minus band."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    window = (time >= start) & (time <= stop)
    outside = np.flatnonzero(window & (np.abs(values - final) > band))
    if len(outside) == 0:
        return start
    index = outside[-1]
    if index + 1 >= len(time) or time[index + 1] > stop:
        raise WaveError(f"a level is still {values[index] - final:+.4g} from its final value at {time[index]:.4g}")
    level = final + np.sign(values[index] - final) * band
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def switch_delays(time, switches, command_off, command_on, overdrive_v):
    """Turn-off and turn-on of a path from its source enable edges.

    switches is a list of gate-source voltages, one for each series switch. A switch counts as conducting
    while its Vgs is within half the overdrive of its value at time zero, where its Ron is twice that in
    steady state. The path is open once its first switch opens, and conducts once its last switch conducts.
    """
    opened, closed = [], []
    for vgs in switches:
        level = vgs[0] - overdrive_v / 2
        opened.append(crossing(time, vgs, level, command_off, rising=False))
        closed.append(crossing(time, vgs, level, command_on, rising=True))
    return min(opened) - command_off, max(closed) - command_on


def wake_time(time, lines, since, until, band=WAKE_BAND):
    """Time from since until every bias line is last outside a band of its step around its final value.

    lines is a list of (values, final value).
    """
    latest = since
    for values, final in lines:
        start = np.interp(since, time, values)
        latest = max(latest, settled_since(time, values, final, band * abs(final - start), since, until))
    return latest - since


# Model in Icarus

def compile_model(directory):
    executable = Path(directory) / "abemux_model_bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(executable), *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        raise WaveError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    return executable


def run_model(executable, parameters, table, vdd, avdd, **settings):
    """Runs the model's bench, which writes the table, and raises WaveError when it stops or writes nothing."""
    arguments = [f"+model_parameters={Path(parameters).resolve()}", f"+output={Path(table).resolve()}", f"+vdd={vdd:g}", f"+avdd={avdd:g}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    done = subprocess.run(["vvp", "-n", str(executable), *arguments], capture_output=True, text=True, cwd=ROOT)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"FATAL|ERROR|error", text):
        raise WaveError(f"the model's bench failed: {text.strip()[-300:]}")
    return read(table, ["outp", "outn"])


def model_sfdr(executable, parameters, table, vdd, avdd, frequency, amplitude=AMPLITUDE, periods=MODEL_PERIODS):
    """SFDR of the model's differential output, from whole periods once it has settled. Returns dBc and drift."""
    period_ns = 1e9 / frequency
    record_ns = MODEL_START + max(MODEL_SETTLE, period_ns)
    columns = run_model(executable, parameters, table, vdd, avdd, mode="tone", frequency=f"{frequency:.9g}", amplitude=f"{amplitude:g}",
                        start_ns=f"{MODEL_START:g}", record_ns=f"{record_ns:.9g}", length_ns=f"{periods * period_ns:.9g}",
                        sample_ps=f"{MODEL_SAMPLE_PS:g}")
    return tone_sfdr(columns["time"], columns["outp"] - columns["outn"], record_ns * 1e-9, frequency, periods)


def tone_sfdr(time, difference, start, frequency, periods, top=1.6e9, blocks=None):
    """SFDR in dBc of whole periods from start, and their drift, the largest change from the first block of
    samples to the last. The periods split into blocks, by default one a period, that each hold whole samples."""
    samples, step = spectrum.record(time, difference, start, 1 / frequency, periods)
    drift = spectrum.settling(samples, blocks or periods)
    if drift > SETTLED:
        raise WaveError(f"the output still moves by {drift * 1e3:.3f} mV from the first period to the last")
    return float(spectrum.sfdr(samples, step, frequency, top)), float(drift)


def model_bandwidth(executable, parameters, table, vdd, avdd):
    columns = run_model(executable, parameters, table, vdd, avdd, mode="step", amplitude=f"{STEP_AMPLITUDE:g}", start_ns=f"{MODEL_START:g}",
                        record_ns=f"{MODEL_START - 1:g}", length_ns=f"{STEP_LENGTH:g}", sample_ps=f"{STEP_SAMPLE_PS:g}")
    return step_bandwidth(columns["time"], columns["outp"] - columns["outn"], 2 * STEP_AMPLITUDE)


# Fit

def fit(directory, vdd):
    """Parameters of the model and the transistors' own figures, from the tables of the runs."""
    directory = Path(directory)
    into, out_of = read(directory / "ron_in.txt"), read(directory / "ron_out.txt")
    levels = column(into, "v(level)")
    centre = int(np.argmin(np.abs(levels - CENTRE)))
    if abs(levels[centre] - CENTRE) > 1e-6:
        raise WaveError(f"the Ron sweep does not hold {CENTRE} V")

    # Series switches
    first = {side: resistance(into, out_of, f"v({PINS[side]})", f"v({core_node(side, 'mid')})") for side in SIDES}
    second = {side: resistance(into, out_of, f"v({core_node(side, 'mid')})", f"v({OUTS[side]})") for side in SIDES}
    pair = np.mean([first[side] + second[side] for side in SIDES], axis=0)
    ron, ron_residual = fit_polynomial(levels, pair, 3)
    if ron_residual > 0.01:
        raise WaveError(f"Ron of the series pair departs from its cubic by {ron_residual * 100:.2f}%")
    share = float(np.mean([first[side][centre] / (first[side][centre] + second[side][centre]) for side in SIDES]))

    lowered = read(directory / "overdrive.txt")
    lowered_into = {name: values[:1] for name, values in lowered.items()}
    lowered_out = {name: values[1:2] for name, values in lowered.items()}
    if len(column(lowered, "v(direction)")) != 2 or not column(lowered, "v(direction)")[0] < 0 < column(lowered, "v(direction)")[1]:
        raise WaveError("the overdrive run does not hold one point in each direction")
    drives = []
    for side in SIDES:
        for stage, near, far in ((1, PINS[side], core_node(side, "mid")), (2, core_node(side, "mid"), OUTS[side])):
            gate = f"v({core_node(side, f'gate{stage}')})"
            source = f"v({near})"
            vgs = (column(into, gate)[centre] - column(into, source)[centre] + column(out_of, gate)[centre] - column(out_of, source)[centre]) / 2
            vgs_lowered = (lowered_into[gate][0] - lowered_into[source][0] + lowered_out[gate][0] - lowered_out[source][0]) / 2
            drives.append(overdrive(resistance(into, out_of, source, f"v({far})")[centre],
                                    resistance(lowered_into, lowered_out, source, f"v({far})")[0], vgs - vgs_lowered))
    overdrive_v = float(np.mean(drives))

    # Capacitances and gate tracking
    capacitances = {side: [] for side in SIDES}
    spread = 0.0
    for level in AC_LEVELS:
        table = read(directory / ac_table(level))
        frequency = column(table, "frequency")
        for side in SIDES:
            nodes = [column(table, f"re_{name}_{side}") + 1j * column(table, f"im_{name}_{side}") for name in ("source", "pin", "mid", "out")]
            found, worst = node_capacitances(frequency, *nodes, np.interp(level, levels, first[side]), np.interp(level, levels, second[side]))
            capacitances[side].append(found)
            spread = max(spread, worst)
        if level == CENTRE:
            centre_table = table
    if spread > 0.2:
        raise WaveError(f"a node capacitance moves by {spread * 100:.0f}% over the band, so the ladder does not describe the run")

    frequency = column(centre_table, "frequency")

    def phasor(name):
        return column(centre_table, f"re_{name}") + 1j * column(centre_table, f"im_{name}")

    transfers = {side: [phasor(f"gate1_{side}") / phasor(f"pin_{side}"), phasor(f"gate2_{side}") / phasor(f"mid_{side}")] for side in SIDES}
    slow_pole, fast_pole, gains, tracking_residual = fit_tracking(frequency, transfers)
    if tracking_residual > 0.05:
        raise WaveError(f"the gates' transfer departs from its two poles by {tracking_residual * 100:.1f}%")
    differential = (phasor("out_p") - phasor("out_n")) / (phasor("source_p") - phasor("source_n"))
    transistor_bandwidth = bandwidth(frequency, differential)

    parameters = {"ron_c0": ron[0], "ron_c1": ron[1], "ron_c2": ron[2], "ron_c3": ron[3], "ron_share": share, "source_ohm": SOURCE_OHM}
    middle = AC_LEVELS.index(CENTRE)
    for node, tail, place in (("input_farad", "input_tail_v", 0), ("midpoint_farad", "midpoint_tail_v", 1)):
        at_centre = {side: capacitances[side][middle][place] for side in SIDES}
        excess = np.mean([[values[place] - at_centre[side] for values in capacitances[side]] for side in SIDES], axis=0)
        shape, residual = fit_capacitance_shape(AC_LEVELS, excess)
        if residual > 0.01 * min(at_centre.values()):
            raise WaveError(f"the {node} departs from its shape by {residual * 1e15:.1f} fF")
        parameters |= {f"{node}_{side}": at_centre[side] for side in SIDES}
        parameters |= {f"{node}_slope": shape[0], f"{node}_curvature": shape[1], f"{node}_tail": shape[2], tail: shape[3]}
    parameters["load_farad"] = float(np.mean([capacitances[side][middle][2] for side in SIDES]))
    for side in SIDES:
        parameters[f"tracking_gain_{side}"], parameters[f"tracking_gain_fast_{side}"] = gains[side]
    parameters |= {"tracking_pole_hz": slow_pole, "tracking_pole_fast_hz": fast_pole, "overdrive_v": overdrive_v}
    if min(value for side in SIDES for value in gains[side]) < 0:
        raise WaveError("a tracking gain comes out negative")

    # Shunt and stack current
    # Path B is off, so its p midpoint sees only its shunt and the junctions of its off switches.
    shunted = "v(xdut.xcore.xb_p_mid)"
    parameters["shunt_ohm"] = float(np.median((column(into, shunted) - column(out_of, shunted)) / (2 * FORCED)))
    stack = read(directory / "stack.txt")
    sinks = column(stack, "v-sweep")
    if len(sinks) != 2 or not sinks[0] > sinks[1]:
        raise WaveError("the stack run does not hold the sinks on and then off")
    parameters["stack_current_a"] = float(np.mean([(column(stack, f"v({PINS[side]})")[1] - column(stack, f"v({PINS[side]})")[0]) / SOURCE_OHM
                                                  for side in SIDES]))
    if parameters["shunt_ohm"] <= 0 or parameters["stack_current_a"] <= 0:
        raise WaveError("the shunt resistance or the stack current comes out negative")

    # Delays
    delays = read(directory / "delays.txt")
    time = column(delays, "time") * 1e9
    half = vdd / 2
    command_off = crossing(time, column(delays, "v(src_en_a)"), half, PD - EDGE, rising=False)
    command_on = crossing(time, column(delays, "v(src_en_a)"), half, ON - EDGE, rising=True)
    woken = crossing(time, column(delays, "v(bias_en)"), half, WAKE - EDGE, rising=True)
    switches = [column(delays, f"v({core_node(side, 'gate1')})") - column(delays, f"v({PINS[side]})") for side in SIDES]
    switches += [column(delays, f"v({core_node(side, 'gate2')})") - column(delays, f"v({core_node(side, 'mid')})") for side in SIDES]
    parameters["turn_off_ns"], parameters["turn_on_ns"] = switch_delays(time, switches, command_off, command_on, overdrive_v)
    parameters["shunt_ns"] = crossing(time, column(delays, "v(xdut.shunt_drive_a)"), half, command_off, rising=True) - command_off
    for name, line in (("source_wake_ns", "v(xdut.vbp)"), ("sink_wake_ns", "v(xdut.vbn)")):
        parameters[name] = wake_time(time, [(column(delays, line), column(delays, line)[0])], woken, command_on)
    parameters |= FIXED

    # Transistors' SFDR
    tone = read(directory / "tone.txt", ["outp", "outn"])
    transistor_sfdr, _ = tone_sfdr(column(tone, "time"), tone["outp"] - tone["outn"], TONE_START, TONE, TONE_PERIODS)
    return parameters, {"transistor_bandwidth_mhz": transistor_bandwidth / 1e6, "transistor_sfdr_dbc": transistor_sfdr}


def zero_network(toward_p, toward_n):
    """Node, side and join resistances of the zero block from its response to a current into each output.

    Each response is (outp, outn, zero node) in volts per ampere forced into that output. The node's own
    resistance is the zero node's response, and the three switches' conductances solve the currents at both
    outputs in both runs. Returns the node, side and join resistances and the largest relative residual.
    """
    (p0, p1, pz), (n0, n1, nz) = toward_p, toward_n
    matrix = np.array([[p0 - pz, p1 - pz, 0.0], [0.0, p1 - pz, p1 - p0], [n0 - nz, n1 - nz, 0.0], [n0 - nz, 0.0, n0 - n1]])
    target = np.array([1.0, 0.0, 1.0, 0.0])
    conductances = np.linalg.lstsq(matrix, target, rcond=None)[0]
    if not np.all(conductances > 0):
        raise WaveError(f"the zero block's switches come out at {', '.join(f'{value:.4g}' for value in conductances)} S")
    residual = float(np.max(np.abs(matrix @ conductances - target)))
    node = (pz + nz) / 2
    if node <= 0:
        raise WaveError(f"the zero node's resistance comes out at {node:.4g} ohm")
    return float(node), float(np.mean(1 / conductances[:2])), float(1 / conductances[2]), residual


def fit_zero(directory):
    """zero_v, node_ohm, side_ohm and join_ohm from the zero block's runs, each within its sane range."""
    responses, levels = [], []
    for name, forced in (("zero_p.txt", "outp"), ("zero_n.txt", "outn")):
        table = read(Path(directory) / name, ["v(outp)", "v(outn)", "v(xzero.zero)"])
        current = scale(table)
        if len(current) != 3 or not np.allclose(current, [-ZERO_FORCED, 0, ZERO_FORCED], rtol=0, atol=ZERO_FORCED * 1e-6):
            raise WaveError(f"{name} does not hold the test current at -{ZERO_FORCED:g}, 0 and {ZERO_FORCED:g} A")
        responses.append(tuple(float(column(table, node)[2] - column(table, node)[0]) / (2 * ZERO_FORCED)
                               for node in ("v(outp)", "v(outn)", "v(xzero.zero)")))
        levels += [float(column(table, node)[1]) for node in ("v(outp)", "v(outn)", "v(xzero.zero)")]
    if max(levels) - min(levels) > 1e-3:
        raise WaveError(f"with no test current the outputs and the zero node lie {(max(levels) - min(levels)) * 1e3:.2f} mV apart")
    node, side, join, residual = zero_network(*responses)
    if residual > 0.01:
        raise WaveError(f"the zero block departs from three resistors to its node by {residual * 100:.2f}%")
    parameters = {"zero_v": float(np.mean(levels)), "node_ohm": node, "side_ohm": side, "join_ohm": join}
    for name, (low, high) in ZERO_RANGES.items():
        if not low <= parameters[name] <= high:
            raise WaveError(f"{name} comes out at {parameters[name]:.4g}, outside {low:g} to {high:g}")
    return parameters


def zero_settling(time, outp, outn, since, zero_v, band=ZERO_BAND_V, differential=ZERO_DIFFERENTIAL_V):
    """Time from since until the common mode stays within band of zero_v and the differential within its limit.

    Also returns the common mode's and the differential's distance from zero_v and zero at the last sample.
    """
    time, outp, outn = (np.asarray(values, float) for values in (time, outp, outn))
    common, apart = (outp + outn) / 2 - zero_v, outp - outn
    outside = np.flatnonzero((time >= since) & ((np.abs(common) > band) | (np.abs(apart) > differential)))
    if len(outside) and outside[-1] == len(time) - 1:
        raise WaveError(f"the outputs are still {common[-1] * 1e3:+.3f} mV from zero_v and {apart[-1] * 1e3:+.4f} mV apart at the end")
    settled = time[outside[-1] + 1] if len(outside) else since
    return float(settled - since), float(common[-1]), float(apart[-1])


def model_zero(executable, parameters, table, vdd, avdd, zero_v):
    """The model's settling in zero mode over the cases, each from the rise of zero or the fall of pd. Returns the
    slowest in ns, and raises WaveError unless every case ends at zero_v with no differential."""
    def case(name, mode, centre, amplitude):
        return run_model(executable, parameters, Path(table).with_name(f"{Path(table).stem}_{name}.txt"), vdd, avdd, mode=mode,
                         centre=f"{centre:g}", amplitude=f"{amplitude:g}", start_ns=f"{ZERO_START:g}",
                         record_ns=f"{ZERO_START if mode == 'zero' else PD_FALL:g}", length_ns=f"{ZERO_LENGTH:g}",
                         sample_ps=f"{ZERO_SAMPLE_PS:g}")

    # The four cases run at once, since each takes about 16 s in Icarus.
    with ThreadPoolExecutor(max_workers=len(ZERO_CASES)) as pool:
        runs = {name: pool.submit(case, name, *settings) for name, settings in ZERO_CASES.items()}
    slowest = 0.0
    for name, (mode, centre, amplitude) in ZERO_CASES.items():
        since = ZERO_START if mode == "zero" else PD_FALL
        columns = runs[name].result()
        settling, common, apart = zero_settling(columns["time"] * 1e9, columns["outp"], columns["outn"], since, zero_v)
        if abs(common) > ZERO_LEFT_V or abs(apart) > ZERO_LEFT_V:
            raise WaveError(f"in zero mode from {name} the model ends {common * 1e3:+.4f} mV from zero_v and {apart * 1e3:+.4f} mV apart")
        slowest = max(slowest, settling)
    return slowest


def write_parameters(path, parameters, corner):
    lines = [f"# abemux_model at {corner}, fitted by scripts/model_fit.py to transistor runs on the extracted core"]
    lines += [f"{name} {value:.6g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# Command

def main(argv):
    environment = os.environ.get
    parser = argparse.ArgumentParser()
    parser.add_argument("--directory", default=environment("SIGNOFF_DIR"))
    parser.add_argument("--header", default=environment("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=environment("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=environment("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=environment("SIGNOFF_VDD"))
    parser.add_argument("--avdd", type=float, default=environment("SIGNOFF_AVDD"))
    return run(measure, parser.parse_args(argv))


def measure(args):
    if missing := [name for name, value in vars(args).items() if value is None]:
        raise WaveError(f"no {', '.join(missing)}: run this as signoff's command bench or give them")
    directory = Path(args.directory)
    check_netlist(args.netlist)

    # Transistor runs
    (directory / "circuit.spice").write_text(circuit(args.vdd))
    simulate(directory, "op", deck_op(args.header, args.netlist, args.corner))
    first = node_voltages(directory / "op.ic")
    (directory / "op.nodeset").write_text((directory / "op.ic").read_text().replace(".ic v(", ".nodeset v("))
    simulate(directory, "runs", deck_runs(args.header, args.netlist, args.corner, args.vdd))
    check_operating_point(first, node_voltages(directory / "check.ic"), saved_nodes())
    parameters, figures = fit(directory, args.vdd)
    (directory / "zero_circuit.spice").write_text(zero_circuit(args.vdd))
    simulate(directory, "zero", deck_zero(args.header, args.netlist, args.corner))
    parameters |= fit_zero(directory)
    write_parameters(directory / "parameters.txt", parameters, args.corner)

    # Model at the same corner
    executable = compile_model(directory)
    model = model_bandwidth(executable, directory / "parameters.txt", directory / "model_step.txt", args.vdd, args.avdd)
    sfdr, _ = model_sfdr(executable, directory / "parameters.txt", directory / "model_tone.txt", args.vdd, args.avdd, TONE)
    zero_settle = model_zero(executable, directory / "parameters.txt", directory / "model_zero.txt", args.vdd, args.avdd, parameters["zero_v"])

    error = abs(model / 1e6 - figures["transistor_bandwidth_mhz"]) / figures["transistor_bandwidth_mhz"] * 100
    print(f"bandwidth_error_pct = {error:.3f}")
    print(f"model_bandwidth_mhz = {model / 1e6:.2f}")
    print(f"transistor_bandwidth_mhz = {figures['transistor_bandwidth_mhz']:.2f}")
    print(f"model_sfdr_dbc = {sfdr:.2f}")
    print(f"transistor_sfdr_dbc = {figures['transistor_sfdr_dbc']:.2f}")
    for name in ("turn_on_ns", "turn_off_ns", "shunt_ns", "source_wake_ns", "sink_wake_ns"):
        print(f"{name} = {parameters[name]:.3f}")
    print(f"zero_v = {parameters['zero_v']:.4f}")
    for name in ("node_ohm", "side_ohm", "join_ohm"):
        print(f"{name} = {parameters[name]:.1f}")
    print(f"model_zero_settle_ns = {zero_settle:.2f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
