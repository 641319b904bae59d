import numpy as np

from model.loop import DESIGN, Loop
from model.sequencer import Sequencer


def simulate_wake(parameters=DESIGN, release=1e-6, reset_release=0.301e-6, stop=14e-6, substeps=10):
    """The wake bench on the model: PD falls at release, CLK rises at every multiple of its period.

    RST_N is low until reset_release with PD high, so the sequencer's logic is asleep when PD falls.
    In the wake bench PD falls at the same moment as a CLK edge, and the always-on clock gate sees the
    new PD at that edge, so an edge within a thousandth of a period of release sees PD low here too.
    Returns the time axis and the waveforms pd, vpp, gate, vpp_ok, sleep and the sequencer's outputs.
    """
    loop = Loop(parameters)
    sequencer = Sequencer()
    period = 1 / parameters.clock_hz
    cycles = int(round(stop / period))
    time = [0.0]
    names = ("pd", "vpp", "gate", "vpp_ok", "ready", "bias_en", "pump_en", "boost", "assist", "gate_en", "sleep")
    waves = {name: [] for name in names}

    def sample(pd, outputs):
        for name, value in (("pd", pd), ("vpp", loop.vpp), ("gate", loop.gate), ("vpp_ok", loop.vpp_ok),
                            ("ready", outputs.ready), ("bias_en", outputs.bias_en), ("pump_en", outputs.pump_en),
                            ("boost", outputs.boost), ("assist", outputs.assist), ("gate_en", outputs.gate_en),
                            ("sleep", sequencer.sleep)):
            waves[name].append(float(value))

    outputs = sequencer.outputs
    sample(True, outputs)
    for cycle in range(cycles):
        edge = cycle * period
        pd = edge < release - period * 1e-3
        outputs = sequencer.clock(pd, loop.vpp_ok, rst_n=edge >= reset_release)
        for _ in range(substeps):
            loop.step(period / substeps, outputs.bias_en, outputs.div_en, outputs.pump_en,
                      outputs.boost, outputs.assist, outputs.gate_en)
            time.append(loop.time)
            sample(loop.time < release - period * 1e-3, outputs)
    return np.array(time), {name: np.array(values) for name, values in waves.items()}


def wake_time(time, waves, release=1e-6):
    """PD release to GATE at 90% of its value at the end of the run, as the wake bench measures it."""
    final = waves["gate"][-1]
    gate = waves["gate"]
    above = np.flatnonzero((gate[1:] >= 0.9 * final) & (gate[:-1] < 0.9 * final) & (time[1:] > release))
    if not len(above):
        raise ValueError("GATE never reaches 90% of its final value")
    index = above[0]
    crossing = time[index] + (0.9 * final - gate[index]) / (gate[index + 1] - gate[index]) * (time[index + 1] - time[index])
    return crossing - release
