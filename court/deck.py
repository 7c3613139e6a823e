"""Netlists of the channel benches around court_channel."""

import os
import pathlib

from court.ngspice import SpiceError, project_root

GAIN_OUT_PLUS = "xchan.xdisc.gp"
GAIN_OUT_MINUS = "xchan.xdisc.gn"
SIG = "xchan.sig"
THR = "xchan.thr"
# DC returns of sig and thr, beside their coupling and filter resistors
MID = "xchan.xdac.mid"
TAP = "xchan.xdac.tap"
DC_AID_OHM = 20e3
INJ_CHARGE_VOLTS = 0.2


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


def channel_netlist(corner, code, hyst_code, inj_enable, hits=(), injections=(), sensor_pf=3.0, klu=True,
                    supply="{vdd}", dc_aid=False):
    """The channel with its bench sensor, drivers and output load.

    hits are (charge in C, start in s) from the sensor; injections are (rise, fall) times
    of the inj pin. The DAC bits are derived from one source vcode, so a .dc sweep of
    vcode walks the codes in order. KLU solves the channel several times faster than the
    default sparse solver, but gives wrong .noise results, so noise runs turn it off.
    """
    lines = [
        f"* COURT channel bench at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {project_root() / 'spice' / 'court_channel.spice'}",
        f".include {project_root() / 'benches' / 'sensor.spice'}",
        ".include sg13g2_stdcell.spice",
        f".options method=gear reltol={1e-5 if dc_aid else 1e-4:g} itl1=300 itl2=200" + (" klu" if klu else ""),
        "",
        f"vsupply vdd 0 {supply}",
        "vlogic vlogic 0 {vdd}",
        "xchan in out inj inj_en vinj d0 d1 d2 d3 d4 d5 d6 d7 hyst0 hyst1 vdd 0 court_channel",
        f"xsensor in 0 sensor_diode cs={sensor_pf}p",
    ]
    for index, (charge, start) in enumerate(hits):
        lines.append(f"xhit{index} in 0 sensor_pulse q={charge:.6g} t0={start:.6g}")
    lines += [
        "xload outb out vlogic 0 sg13g2_inv_1",
        "cload out 0 20f",
        f"vcode code 0 {code}",
    ]
    for bit in range(8):
        lines.append(f"bbit{bit} d{bit}_drive 0 v = {{vdd}} * (floor(v(code) / {2 ** bit} + 0.001)"
                     f" - 2 * floor(v(code) / {2 ** (bit + 1)} + 0.001))")
        lines.append(f"rbit{bit} d{bit}_drive d{bit} 1k")
    for bit, name in enumerate(("hyst0", "hyst1")):
        level = "{vdd}" if hyst_code >> bit & 1 else "0"
        lines.append(f"v{name} {name}_drive 0 {level}")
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
    lines.append("ihyst 0 " + SIG + " dc 0 ac 1")
    if dc_aid:
        # sig and thr hang on 4.8 MOhm, where a DC sweep with KLU let thr converge 0.4 V
        # off at a flip of the comparator. No DC current flows in those resistors, so a
        # bench resistor beside each changes no operating point and no trip in sig - thr,
        # only the scale of the swept current. Only DC and .ac sessions may use it. They also
        # solve to a reltol of 1e-5, since 1e-4 (80 uV at 0.8 V) let a 0.1 mV step run back.
        lines.append(f"rdcaidsig {SIG} {MID} {DC_AID_OHM:g}")
        lines.append(f"rdcaidthr {THR} {TAP} {DC_AID_OHM:g}")
    return "\n".join(lines) + "\n"
