"""Decks of the command benches: header, control block and the channel around court_channel."""

import os
import pathlib

from court.ngspice import SpiceError, project_root

GAIN_OUT_PLUS = "xchan.xdisc.g2p"
GAIN_OUT_MINUS = "xchan.xdisc.g2n"
SIG = "xchan.sig"
THR = "xchan.thr"
# DC returns of sig and thr, beside their coupling and filter resistors
MID = "xchan.xdac.mid"
TAP = "xchan.xdac.tap"
DC_AID_OHM = 20e3
INJ_CHARGE_VOLTS = 0.2
OPTIONS = "method=gear reltol=1e-4 itl1=300 itl2=200"
HYST_PINS = ("hyst0", "hyst1")


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SpiceError(f"not run by signoff: {missing} is not set") from missing
        except ValueError as error:
            raise SpiceError(f"garbled supply voltage: {error}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"missing {path}")


def header(corner, title, cells=True, files=("benches/sensor.spice",), stdcells=True, options=OPTIONS):
    """Title, the run's header and cells, project files and the options that most decks share."""
    lines = [f"* {title} at {corner.name}", f".include {corner.header}"]
    if cells:
        lines.append(f".include {corner.netlist}")
    lines += [f".include {project_root() / name}" for name in files]
    if stdcells:
        lines.append(".include sg13g2_stdcell.spice")
    if options:
        lines.append(f".options {options}")
    return "\n".join(lines) + "\n"


def control(body):
    """A control block that writes single-scale tables with their vector names."""
    return ".control\nset wr_singlescale\nset wr_vecnames\n" + body.strip() + "\n.endc\n.end\n"


def hyst_levels(code, vdd):
    """Pin voltages of a hysteresis code."""
    return tuple(vdd if code >> bit & 1 else 0.0 for bit in range(len(HYST_PINS)))


class Sequence:
    """DC stimuli that step together with one swept index, so that one .dc walks them all.

    Every DC analysis starts from a cold operating point, which costs seconds on the whole
    channel. A sequence pays that once and then moves from point to point, each point
    starting from the last, as a directional sweep must. current (into sig) and hyst
    (hysteresis code) hold one value per point, at one DAC code. The code stays out of
    sequences: a step of 64 codes from one point to the next did not converge at
    ss_1v14_m30c, nor did steps of one code below the trip at tt.
    """

    def __init__(self, code, current, hyst):
        self.code = int(code)
        self.current = [float(value) for value in current]
        self.hyst = [int(value) for value in hyst]
        if len(self.current) != len(self.hyst) or self.current == []:
            raise SpiceError("a sequence needs one current and hysteresis code for every point")
        if not 0 <= self.code <= 255:
            raise SpiceError(f"a sequence at code {self.code} leaves the DAC")

    def __len__(self):
        return len(self.current)

    def sweep(self):
        return f"dc vstep 0 {len(self) - 1} 1"


def _moves(values, digits=9):
    """pwl of the index giving each value's move from the first, so that the index 0 adds nothing."""
    pairs = ", ".join(f"{index}, {value - values[0]:.{digits}g}" for index, value in enumerate(values))
    # a lone point still needs two for pwl
    if len(values) == 1:
        pairs += ", 1, 0"
    return f"pwl(v(step), {pairs})"


def channel_netlist(corner, code, hyst_code, inj_enable, hits=(), injections=(), sensor_pf=3.0, klu=True,
                    supply="{vdd}", dc_aid=False, sequence=None):
    """The channel with its bench sensor, drivers and output load.

    hits are (charge in C, start in s) from the sensor; injections are (rise, fall) times
    of the inj pin. The DAC bits are derived from one node, code, so a .dc sweep of vcode
    walks the codes in order. A sequence drives code, a current into sig and the
    hysteresis pins from the swept index vstep in place of code and hyst_code. KLU solves
    the channel several times faster than the default sparse solver, but gives wrong
    .noise results, so noise runs turn it off.
    """
    reltol = 1e-5 if dc_aid else 1e-4
    options = OPTIONS.replace("reltol=1e-4", f"reltol={reltol:g}") + (" klu" if klu else "")
    lines = [
        header(corner, "COURT channel bench", files=("spice/court_channel.spice", "benches/sensor.spice"),
               options=options),
        f"vsupply vdd 0 {supply}",
        "vlogic vlogic 0 {vdd}",
        "xchan in out inj inj_en vinj d0 d1 d2 d3 d4 d5 d6 d7 hyst0 hyst1 vdd 0 court_channel",
        f"xsensor in 0 sensor_diode cs={sensor_pf}p",
    ]
    for index, (charge, start) in enumerate(hits):
        lines.append(f"xhit{index} in 0 sensor_pulse q={charge:.6g} t0={start:.6g}")
    lines += ["xload outb out vlogic 0 sg13g2_inv_1", "cload out 0 20f"]
    # The plain sources hold a sequence's first point and B-sources add its moves, so the
    # cold operating point is that of the plain deck, which converges at every corner.
    # Driven by the B-sources alone it failed at ss_1v14_m30c.
    current = 0.0
    if sequence is None:
        lines.append(f"vcode code 0 {code}")
    else:
        current = sequence.current[0]
        lines += ["vstep step 0 0", f"vcode code 0 {sequence.code}", f"bpush 0 {SIG} i = {_moves(sequence.current)}"]
    for bit in range(8):
        lines.append(f"bbit{bit} d{bit}_drive 0 v = {{vdd}} * (floor(v(code) / {2 ** bit} + 0.001)"
                     f" - 2 * floor(v(code) / {2 ** (bit + 1)} + 0.001))")
        lines.append(f"rbit{bit} d{bit}_drive d{bit} 1k")
    for bit, name in enumerate(HYST_PINS):
        if sequence is None:
            level = "{vdd}" if hyst_code >> bit & 1 else "0"
            lines.append(f"v{name} {name}_drive 0 {level}")
        else:
            levels = [hyst_levels(value, corner.vdd)[bit] for value in sequence.hyst]
            lines.append(f"v{name} {name}_first 0 {levels[0]:g}")
            lines.append(f"b{name} {name}_drive {name}_first v = {_moves(levels)}")
        lines.append(f"r{name} {name}_drive {name} 1k")
    lines.append(f"venable inj_en_drive 0 {'{vdd}' if inj_enable else '0'}")
    lines.append("renable inj_en_drive inj_en 1k")
    lines.append(f"vinjlevel vinj_drive 0 {INJ_CHARGE_VOLTS}")
    lines.append("rinjlevel vinj_drive vinj 1k")
    if injections:
        points = ["0 0"]
        for rise, fall in injections:
            points += [f"{rise:.6g} 0", f"{rise + 100e-12:.6g} {{vdd}}", f"{fall:.6g} {{vdd}}", f"{fall + 100e-12:.6g} 0"]
        lines.append(f"vinjpulse inj_drive 0 pwl({' '.join(points)})")
    else:
        lines.append("vinjpulse inj_drive 0 0")
    lines.append("rinj inj_drive inj 50")
    lines.append(f"ihyst 0 {SIG} dc {current:.9g} ac 1")
    if dc_aid:
        # sig and thr hang on 4.8 MOhm, where a DC sweep with KLU let thr converge 0.4 V
        # off at a flip of the comparator. No DC current flows in those resistors, so a
        # bench resistor beside each changes no operating point and no trip in sig - thr,
        # only the scale of the swept current. Only DC and .ac sessions may use it. They also
        # solve to a reltol of 1e-5, since 1e-4 (80 uV at 0.8 V) let a 0.1 mV step run back.
        lines.append(f"rdcaidsig {SIG} {MID} {DC_AID_OHM:g}")
        lines.append(f"rdcaidthr {THR} {TAP} {DC_AID_OHM:g}")
    return "\n".join(lines) + "\n"
