# ==============================================================================
# equations.py    Input impedance, conversion gain and current division
# ==============================================================================

import math
import numbers


class EquationError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise EquationError(f"{name} must be a finite number, found {value!r}")
    return float(value)


def _positive(**values):
    for name, value in values.items():
        if _number(name, value) <= 0:
            raise EquationError(f"{name} must be a positive number, found {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if _number(name, value) < 0:
            raise EquationError(f"{name} must not be negative, found {value!r}")


# ------------------------------------------------------------------------------
# Input impedance of the inverter with feedback resistor
# ------------------------------------------------------------------------------

def zin(rf, gm, rout):
    _positive(rf=rf, gm=gm, rout=rout)
    return (rf + rout) / (1 + gm * rout)


def rf_for_zin(zin, gm, rout):
    _positive(zin=zin, gm=gm, rout=rout)
    rf = zin * (1 + gm * rout) - rout
    if rf <= 0:
        raise EquationError(f"Zin = {zin:g} ohm needs RF = {rf:g} ohm; the lowest Zin at "
                            f"gm = {gm:g} S and ROUT = {rout:g} ohm is {rout / (1 + gm * rout):g} ohm")
    return rf


# ------------------------------------------------------------------------------
# Conversion gain with a square-wave LO
# ------------------------------------------------------------------------------

def gain_db(gm, rl):
    """20 log10((2/pi) gm RL), with gm = gmn + gmp or the current that reaches the switches."""
    _positive(gm=gm, rl=rl)
    return 20 * math.log10(2 / math.pi * gm * rl)


# ------------------------------------------------------------------------------
# Division of the RF current between the inverter output and the switches
# ------------------------------------------------------------------------------

def switch_branch(f, cc, rb, cp, gsw):
    """Admittance of Cc in series with RB, Cp and the switch input gsw in parallel."""
    _positive(f=f, cc=cc, rb=rb, gsw=gsw)
    _not_negative(cp=cp)
    omega = 2 * math.pi * f
    shunt = 1 / rb + gsw + 1j * omega * cp
    series = 1j * omega * cc
    return series * shunt / (series + shunt)


def division(f, gm, gds, cgd, cdg, cdb, rf, cc, rb, cp, gsw):
    """Current into the switch input over gm vin, for an inverter whose input pin is held at vin.

    gm, gds and the capacitances are NMOS plus PMOS sums of one inverter. The
    PSP charge model is not reciprocal: the output loads the input through
    Cgd, while the input drives current into the output through Cdg.
    """
    _positive(f=f, gm=gm, gds=gds, rf=rf, rb=rb, gsw=gsw)
    _not_negative(cgd=cgd, cdg=cdg, cdb=cdb, cp=cp)
    omega = 2 * math.pi * f
    load = switch_branch(f, cc, rb, cp, gsw)
    output = gds + 1j * omega * (cgd + cdb) + 1 / rf + load
    branch = load * (gm - 1j * omega * cdg - 1 / rf) / output
    switches = branch * gsw / (1 / rb + gsw + 1j * omega * cp)
    return switches / gm


def division_db(*args, **kwargs):
    return 20 * math.log10(abs(division(*args, **kwargs)))


# ------------------------------------------------------------------------------
# Input admittance of the inverter at its load
# ------------------------------------------------------------------------------

def voltage_gain(f, gm, gds, cgd, cdg, cdb, rf, load):
    """vout over vin of an inverter driving the load admittance, with the charge model of division."""
    _positive(f=f, gm=gm, gds=gds, rf=rf)
    _not_negative(cgd=cgd, cdg=cdg, cdb=cdb)
    omega = 2 * math.pi * f
    output = gds + 1j * omega * (cgd + cdb) + 1 / rf + load
    return -(gm - 1j * omega * cdg - 1 / rf) / output


def input_admittance(f, gm, gds, cgg, cgd, cdg, cdb, rf, load):
    """Gate charge through cgg and cgd, and the feedback resistor across input and output."""
    _positive(cgg=cgg)
    gain = voltage_gain(f, gm, gds, cgd, cdg, cdb, rf, load)
    omega = 2 * math.pi * f
    return 1j * omega * (cgg - cgd * gain) + (1 - gain) / rf
