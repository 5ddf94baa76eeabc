"""Input sequences for the logic's replay test"""

import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from shevrin import control, timedomain  # noqa: E402

CASES = Path(__file__).resolve().parent
FITTED = CASES / "plant_typical.json"
COMMAND = "python3 tests/cases/replay_cases.py"


def plant_params():
    """The plant fitted at the typical corner."""
    return timedomain.PlantParams.load(FITTED), f"the plant fitted in {FITTED.name}"


class Recorder:
    """Controller closed around Plant, writing every step's inputs."""

    def __init__(self, params, stuck_tdc=None):
        self.controller = control.Controller()
        self.plant = timedomain.Plant(params)
        self.stuck_tdc = stuck_tdc
        self.cycle = None
        self.lines = []
        self.outputs = None

    def step(self, write=None):
        tdc_q = control.INVERTED_TAPS if self.cycle is None else self.cycle.tdc_q
        if self.stuck_tdc is not None:
            tdc_q = self.stuck_tdc
        rises = 0 if self.cycle is None else len(self.cycle.div_rises)
        read = len(self.lines) % 16
        self.outputs = self.controller.step(tdc_q, rises, write, read)
        address, data = write if write is not None else (0, 0)
        self.lines.append(f"{tdc_q} {rises} {int(write is not None)} {address} {data} {read}")
        self.cycle = self.plant.advance(self.outputs)
        return self.outputs

    def run(self, cycles, browse=True):
        """Step on, pointing the view and table select somewhere new every 1,000 steps."""
        for _ in range(cycles):
            index = len(self.lines)
            write = None
            if browse and index % 1000 == 500:
                write = (control.ADDR_VIEW, (index // 1000) % 10)
            elif browse and index % 1000 == 700:
                write = (control.ADDR_TSEL, 5 + (index // 1000) % 6)
            self.step(write)

    def until(self, condition, limit):
        for _ in range(limit):
            self.run(1)
            if condition(self.outputs):
                return True
        return False

    def save(self, path, title):
        path.write_text(f"# {title}\n" + "\n".join(self.lines) + "\n")
        print(f"{path.name}: {len(self.lines)} steps", flush=True)


def operation_case(params):
    """Cold start, lock at N = 10, hop to 6, warming with drift steps, hop back, two losses of lock."""
    recorder = Recorder(params)
    recorder.step((control.ADDR_VIEW, control.VIEW_STATUS))
    recorder.step((control.ADDR_CTRL, control.CTRL_AUTO))
    if not recorder.until(lambda out: out.cal_done and out.locked, 160000):
        raise RuntimeError("no calibration and lock within 160,000 steps")
    print(f"locked after calibration at step {len(recorder.lines)}", flush=True)
    recorder.run(300)

    # Hop to 0.6 GHz
    recorder.step((control.ADDR_NDIV, 6))
    recorder.run(600)

    # Warm by 12 C so that drift tracking steps the band
    bands = {recorder.outputs.band}
    origin = recorder.plant.temperature
    for index in range(6000):
        recorder.plant.temperature = origin + 12.0 * (index + 1) / 6000
        recorder.run(1)
        bands.add(recorder.outputs.band)
    recorder.run(1000)
    print(f"bands while warming: {sorted(bands)}", flush=True)

    # Hop back to 1.0 GHz on the drifted presets
    recorder.step((control.ADDR_NDIV, 10))
    recorder.run(600)

    # Jump 8 C, then 5 C. The first is found again from the presets, the second leaves the
    # integrator at an end and reruns the band search.
    for change in (8.0, 5.0):
        recorder.plant.temperature += change
        if not recorder.until(lambda out: not out.locked, 1000):
            raise RuntimeError(f"a jump of {change:g} C did not lose lock")
        print(f"lock lost {change:g} C later at step {len(recorder.lines)}", flush=True)
        if not recorder.until(lambda out: out.locked or out.cal_fail, 30000):
            raise RuntimeError(f"no lock or failure within 30,000 steps of a {change:g} C jump")
        print(f"locked {recorder.outputs.locked}, cal_fail {recorder.outputs.cal_fail} at step "
              f"{len(recorder.lines)}", flush=True)
        recorder.run(300)
    return recorder


def failure_case(params):
    """A TDC stuck at seven taps: N = 5 locks at once, its gain ramp never saturates, cal_fail rises."""
    recorder = Recorder(params, stuck_tdc=((1 << 7) - 1) ^ control.INVERTED_TAPS)
    recorder.step((control.ADDR_VIEW, control.VIEW_STATUS))
    recorder.step((control.ADDR_CTRL, control.CTRL_AUTO))
    if not recorder.until(lambda out: out.cal_fail, 140000):
        raise RuntimeError("cal_fail did not rise within 140,000 steps")
    print(f"cal_fail at step {len(recorder.lines)}", flush=True)
    recorder.run(100)
    return recorder


def register_case(params):
    """Random register writes in manual mode, a short automatic start with writes, and back."""
    generator = random.Random(5)
    recorder = Recorder(params)

    def scramble(steps, addresses):
        for _ in range(steps):
            if generator.random() < 0.3:
                address = generator.choice(addresses)
                data = generator.getrandbits(16)
                if address == control.ADDR_CTRL:
                    data &= ~control.CTRL_AUTO
                recorder.step((address, data))
            else:
                recorder.step()

    # Write every register but AUTO, with random data, while the enables follow CTRL
    manual = [address for address in range(16)]
    scramble(1500, manual)

    # Start, and write the registers the sequencer shares while it runs
    recorder.step((control.ADDR_CTRL, control.CTRL_AUTO | 0x1F))
    scramble(1500, [control.ADDR_NDIV, control.ADDR_RANGE, control.ADDR_BAND, control.ADDR_TSEL,
                    control.ADDR_TGAIN, control.ADDR_PRESET, control.ADDR_VIEW, control.ADDR_KP])

    # Return to manual mode
    recorder.step((control.ADDR_CTRL, 0x0B))
    scramble(500, manual)
    return recorder


def main():
    params, source = plant_params()
    title = f"generated by {COMMAND} from Controller closed around Plant with {source}; do not edit"
    print(f"writing replay cases from {source}", flush=True)
    operation_case(params).save(CASES / "replay_operation.txt", title)
    failure_case(params).save(CASES / "replay_failure.txt", title)
    register_case(params).save(CASES / "replay_registers.txt", title)


if __name__ == "__main__":
    main()
