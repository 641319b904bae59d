STAGES = 2          # cross-coupled doubler stages in one unit
UNITS = {"hold": 0.5e-12, "boost1": 1e-12, "boost2": 1e-12, "assist": 1e-12}


def open_circuit_voltage(vdd, cfly=1.0, cparasitic=0.0, stages=STAGES):
    """Unloaded output of a unit. Each stage adds vdd shared between cfly and its top-plate parasitic."""
    return vdd * (1 + stages * cfly / (cfly + cparasitic))


def output_resistance(clock_hz, cfly, factor=1.0, stages=STAGES):
    """Slow-switching output resistance of a unit.

    Each stage has two flying capacitors, each moving half the output charge of a period,
    so a stage is 1 / (2 f cfly) and the stages add. factor is below 1 where the switches,
    dead time and phase edges leave the transfer incomplete.
    """
    return stages / (2 * factor * clock_hz * cfly)


def output_current(vpp, voc, resistance):
    return (voc - vpp) / resistance


def ideal_current(vpp, voc, clock_hz, cfly, stages=STAGES):
    """Output current of a unit in its slow-switching limit, with switches of no resistance."""
    return output_current(vpp, voc, output_resistance(clock_hz, cfly, stages=stages))


def limited_current(vpp, voc, conductance, limit):
    """A unit as its conductance in series with a current limit, which it nears far below voc."""
    drive = conductance * (voc - vpp)
    return drive / (1 + abs(drive) / limit)


def input_current(output, switching=0.0, stages=STAGES):
    """Current from VDD. Each stage takes the output current again from its clock driver."""
    return (stages + 1) * output + switching


def switching_current(vdd, clock_hz, cswitched):
    """Current that charges the switched parasitics (bottom plates, driver and clock wiring) every period."""
    return cswitched * vdd * clock_hz


def efficiency(vpp, vdd, output, supply):
    return vpp * output / (vdd * supply)


def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)
