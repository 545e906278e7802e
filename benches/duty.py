#!/usr/bin/env python3
# ==============================================================================
# duty.py    trim search on the duty detector with the ring at 1 GHz
# ==============================================================================

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                  # noqa: E402
from benches.blocks import control_window                  # noqa: E402
from model import measure, trim_search                     # noqa: E402

TARGET      = 1.0e9        # Hz
TMAX        = 20e-12       # 50 steps a cycle at 1 GHz
GAIN        = 2.5          # Kvco over f near 1 V, per volt
VCTRL_TRIES = 3            # secant steps on vctrl
FREQ_TOL    = 0.005        # relative
FREQ_START  = 10e-9        # ring settles before counting
FREQ_STOP   = 30e-9
START_BAND  = 1            # nearest 1 GHz at tt
TRIAL_SLACK = 0.0025       # relative, the running detector moves the ring about 0.04 %

# detector timing, clock edges at CLOCK_DELAY + k / FCLK
FCLK        = 62.5e6
CLOCK_DELAY = 2e-9
ENABLE_EDGE = 1            # enable rises half a cycle before this edge
SETTLE      = 4            # clocks of settling per code
SWAP_WAIT   = 3            # clocks from the swap to its read
DUTY_WINDOW = 60e-9        # end of each run over which duty is measured
MIN_CYCLES  = 10
SPREAD      = 0.25       # largest departure of one period from the median
STEP_TRIES  = 20           # step commands to bring a held run to one decision
WAVES       = ("time", "v(p1)", "v(vreg)", "v(duty_out)", "v(xdetector.copy)")
SETUP       = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap",
               "save v(p1) v(vreg) v(duty_out) v(xdetector.copy)"]
WRITE       = "wrdata waves.dat v(p1) v(vreg) v(duty_out) v(xdetector.copy)"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def duty_cycle(time, values, level, cycles=None):
    """Percentage of each whole period spent above level, over the last cycles periods."""
    rises = measure.crossings(time, values, level, "rise")
    falls = measure.crossings(time, values, level, "fall")
    if rises.size < MIN_CYCLES + 1:
        raise BenchError(f"{rises.size} rising edges, at least {MIN_CYCLES + 1} needed for a duty cycle")
    if cycles is not None:
        if rises.size < cycles + 1:
            raise BenchError(f"{rises.size} rising edges, {cycles + 1} needed")
        rises = rises[-(cycles + 1):]

    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > SPREAD):
        raise BenchError(f"periods from {periods.min():.4g} to {periods.max():.4g} s, the waveform is not a steady clock")

    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} falling edges between rising edges at {start:.4g} and {stop:.4g} s")
        high += inside[0] - start
    return 100.0 * high / (rises[-1] - rises[0])


def balance(time, values, copy, top):
    """Share of p1 in the summed means of p1 and its inverted copy, over whole periods of p1.

    The detector nulls the difference of the two means, which is 50 % here.
    """
    rises = measure.crossings(time, values, top / 2, "rise")
    if rises.size < MIN_CYCLES + 1:
        raise BenchError(f"{rises.size} rising edges, at least {MIN_CYCLES + 1} needed for a balance")
    if copy.shape != values.shape:
        raise BenchError("p1 and its copy are not sampled at the same times")
    inside = (time > rises[0]) & (time < rises[-1])
    points = np.concatenate(([rises[0]], time[inside], [rises[-1]]))
    means = []
    for wave in (values, copy):
        levels = np.concatenate(([np.interp(rises[0], time, wave)], wave[inside], [np.interp(rises[-1], time, wave)]))
        means.append(float(np.trapezoid(levels, points)))
    if means[0] + means[1] <= 0:
        raise BenchError("p1 and its copy have no positive mean")
    return 100.0 * means[0] / (means[0] + means[1])


def frequency(time, values, level, start):
    rises = measure.crossings(time, values, level, "rise")
    rises = rises[rises >= start]
    if rises.size < MIN_CYCLES + 1:
        raise BenchError(f"{rises.size} rising edges after {start:.3g} s, at least {MIN_CYCLES + 1} needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


def level_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"no simulated point at {moment:.4g} s")
    return float(np.interp(moment, time, values))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def clock_edge(index):
    return CLOCK_DELAY + index / FCLK


def source(node):
    """The DC source that drives a control input."""
    return "vctrl" if node == "vctrl" else f"v{node}"


def levels(corner, band, code, vctrl):
    """Deck text of the DC sources that set vctrl, the band and the trim code, by node."""
    vdd = corner["vdd"]
    values = {"vctrl": f"{vctrl:.5f}"}
    values.update((f"band{index}", f"{vdd * bit:g}") for index, bit in enumerate(bits(band, 3)))
    values.update((f"trim{index}", f"{vdd * bit:g}") for index, bit in enumerate(bits(code, 4)))
    return values


def transient(stop):
    return f"tran 10p {stop:.5g} 0 {TMAX:g}"


def deck(corner, band, code, vctrl, stop, detector):
    """Bias, regulator, ring, level_restore and detector, with the controller's inputs."""
    return held_deck(corner, band, code, vctrl, detector, [transient(stop), WRITE])


def held_deck(corner, band, code, vctrl, detector, commands=()):
    """The same circuit, its control section running only the given commands."""
    vdd = corner["vdd"]
    period = 1 / FCLK
    values = levels(corner, band, code, vctrl)
    lines = [spice.kit_cell("sky130_fd_sc_hd__inv_2"), "",
             f"Vdd        vdd      0  {vdd}",
             f"Venable    enable   0  {vdd}",
             "Vlevel0    level0   0  0",
             "Vlevel1    level1   0  0",
             "Vreset     reset    0  0"]
    lines += [f"{source(node).capitalize():<10} {node:<8} 0  {value}" for node, value in values.items()]

    # controller outputs, each through one kit inverter from an inverted source
    if detector:
        enable_at = clock_edge(ENABLE_EDGE) - period / 2
        swap_at = clock_edge(ENABLE_EDGE + SETTLE) + period / 2
        sources = {
            "duty_clk":    f"pulse({vdd} 0 {CLOCK_DELAY - 0.1e-9:.4g} 200p 200p {period / 2 - 0.2e-9:.4g} {period:.4g})",
            "duty_enable": f"pwl(0 {vdd} {enable_at:.4g} {vdd} {enable_at + 0.2e-9:.4g} 0)",
            "swap":        f"pwl(0 {vdd} {swap_at:.4g} {vdd} {swap_at + 0.2e-9:.4g} 0)",
        }
    else:
        sources = {"duty_clk": f"dc {vdd}", "duty_enable": f"dc {vdd}", "swap": f"dc {vdd}"}
    for name, wave in sources.items():
        lines += [f"V{name}  {name}_source 0  {wave}",
                  f"R{name}  {name}_source {name}_b 200",
                  f"X{name}  {name}_b 0 0 vdd vdd {name}  sky130_fd_sc_hd__inv_2"]

    lines += [
        "",
        "Xbias      enable level0 level1 iref vbn vbp vpreset vdd 0  bias",
        "Xregulator vctrl vreg enable vbn vdd 0  regulator",
        "Xring      vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 0  ring",
        "Xrestore   p1 clk_out vreg vdd 0  level_restore",
        "Xhalf      clk_out reset half half_b vdd 0  divide_by_two",
        "Xdetector  p1 vreg duty_clk swap duty_enable duty_out vbp vdd 0  duty_detector",
        "Xreader    duty_out 0 0 vdd vdd duty_out_b  sky130_fd_sc_hd__inv_2",
        "* the pump's diode-connected iref input",
        "XMpump     iref iref vdd vdd sky130_fd_pr__pfet_01v8  W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6",
        "",
        # A 100 ps pull on p1 starts the ring from its balanced operating point,
        # which leaves every averaging node and dummy near vreg/2 as in operation.
        "Ikick      p1 0  pulse(0 100u 0 20p 20p 100p 1)",
        ".control",
        *SETUP,
        *commands,
        ".endc",
    ]
    return "\n".join(lines)


def simulate(corner, name, band, code, vctrl, stop, detector):
    waves = corner["dir"] / "waves.dat"
    if waves.exists():
        waves.unlink()
    spice.run(corner, name, deck(corner, band, code, vctrl, stop, detector))
    return read_waves(waves)


def read_waves(path):
    """time, p1, vreg, duty_out and the detector's inverted copy from a wrdata file."""
    try:
        data = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise BenchError(f"waveform unreadable: {error}") from None
    missing = [key for key in WAVES if key not in data]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return [data[key] for key in WAVES]


# ------------------------------------------------------------------------------
# Operating point for 1 GHz
# ------------------------------------------------------------------------------

class FrequencyRuns:
    """Ring frequency at the reset code with the detector idle, every run in one held ngspice.

    Between runs only the band and vctrl sources change. A run after alter
    takes the same points as a fresh deck, provided alter gets the very value
    that the deck's text gives (spice.literal). A point already run is not
    run again.
    """

    def __init__(self, corner):
        self.corner = corner
        self.session = None
        self.levels = None
        self.found = {}

    def __call__(self, band, vctrl):
        values = levels(self.corner, band, trim_search.RESET_CODE, vctrl)
        point = tuple(values.values())
        if point in self.found:
            return self.found[point]

        if self.session is None:
            self.session = spice.Session(self.corner, "freq", held_deck(self.corner, band, trim_search.RESET_CODE,
                                                                        vctrl, detector=False))
        else:
            self.session.send(*(f"alter {source(node)} dc={spice.literal(value)}"
                                for node, value in values.items() if value != self.levels[node]))
        self.levels = values
        self.session.send(transient(FREQ_STOP), stop=FREQ_STOP)
        time, p1, vreg, _, _ = write_waves(self.session)

        late = time >= FREQ_START
        self.found[point] = frequency(time, p1, float(np.mean(vreg[late])) / 2, FREQ_START)
        print(f"band {band}, vctrl {values['vctrl']} V: {self.found[point] / 1e6:.2f} MHz", file=sys.stderr)
        return self.found[point]

    def close(self):
        if self.session is not None:
            self.session.close()


def write_waves(session):
    waves = session.deck.parent / "waves.dat"
    if waves.exists():
        waves.unlink()
    session.send(WRITE)
    return read_waves(waves)


def choose_band(measure):
    """Band whose frequency at the middle level, measure(band), is nearest the target.

    Bands slow down with their number, so only the first band at or below
    the target and the one before it can be nearest. The walk starts at
    START_BAND and goes up or down from there, which leaves out the runs of
    the fast bands that a walk from band 0 would make. Returns the band and
    every frequency measured.
    """
    band = START_BAND
    seen = {band: measure(band)}
    if seen[band] > TARGET:
        while band < 7 and seen[band] > TARGET:
            band += 1
            seen[band] = measure(band)
    else:
        while band > 0 and seen[band] <= TARGET:
            band -= 1
            seen[band] = measure(band)

    slow = [key for key in seen if seen[key] <= TARGET]
    first = min(slow) if slow else max(seen)
    nearest = [key for key in (first - 1, first) if key in seen]
    return min(nearest, key=lambda key: abs(np.log(seen[key] / TARGET))), seen


def tune(corner, band=None, trial=None):
    """Band nearest 1 GHz at the middle level, unless one is given, then vctrl by secant steps.

    trial(band, vctrl), where given, estimates the frequency at a secant step
    from a run of the caller's own. A step whose estimate is inside the
    tolerance by TRIAL_SLACK ends the search without a tuning run of its own,
    and the estimate is returned as the frequency found. The first step
    leans on the nominal gain and seldom lands inside, so it gets no trial.
    """
    runs = FrequencyRuns(corner)
    try:
        low, high = control_window(corner["vdd"])
        middle = (low + high) / 2
        if band is None:
            band, seen = choose_band(lambda band: runs(band, middle))
        else:
            seen = {band: runs(band, middle)}

        points = [(middle, seen[band])]
        vctrl = middle
        for _ in range(VCTRL_TRIES):
            if abs(points[-1][1] / TARGET - 1) <= FREQ_TOL:
                break
            if len(points) == 1:
                vctrl = middle + (TARGET - points[0][1]) / (GAIN * points[0][1])
            else:
                (v0, f0), (v1, f1) = points[-2:]
                if f1 == f0:
                    break
                vctrl = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
            vctrl = min(max(vctrl, low), high)

            # Every earlier point missed the tolerance, so a step inside it is the nearest.
            if trial is not None and len(points) > 1:
                estimate = trial(band, vctrl)
                if abs(estimate / TARGET - 1) <= FREQ_TOL - TRIAL_SLACK:
                    return band, vctrl, estimate
            points.append((vctrl, runs(band, vctrl)))
        vctrl, found = min(points, key=lambda point: abs(point[1] / TARGET - 1))
        return band, vctrl, found
    finally:
        runs.close()


# ------------------------------------------------------------------------------
# Detector readings
# ------------------------------------------------------------------------------

def read_times():
    """Sample times of the swap-low and swap-high decisions, and the end of the run.

    Each decision is taken on the edge after its settling and read 1 ns before
    the next edge, so it must have been held for the whole cycle.
    """
    low_edge = ENABLE_EDGE + SETTLE
    high_edge = low_edge + SWAP_WAIT
    return clock_edge(low_edge + 1) - 1e-9, clock_edge(high_edge + 1) - 1e-9, clock_edge(high_edge + 1)


def read_code(corner, band, vctrl, code, waves):
    """Raw decisions with swap low and high after SETTLE clocks of settling."""
    low_at, high_at, stop = read_times()
    time, p1, vreg, out, copy = simulate(corner, f"trim{code:02d}", band, code, vctrl, stop, detector=True)
    waves[code] = (time, p1, vreg, copy)

    half = corner["vdd"] / 2
    low = level_at(time, out, low_at) > half
    high = level_at(time, out, high_at) > half
    late = time >= time[-1] - DUTY_WINDOW
    print(f"code {code:2d}: decisions {int(low)} {int(high)}, duty of p1 {code_duty(time, p1, vreg):.2f} %, "
          f"balance {code_balance(time, p1, vreg, copy):.2f} %", file=sys.stderr)
    return int(low), int(high)


class CodeRun:
    """One code's detector run, held where the search has what it needs from it.

    The run pauses after its swap-low decision, and goes on to the swap-high
    decision or to its end only when the search or the figures ask for them.
    It is paused by 'stop after' and 'step', which count points and add no
    breakpoint, unlike 'stop when time', so the resumed run takes the same
    points as one run straight through. Given a pause time, the run first
    stops there, which lets the reset code's run measure the ring over the
    span of a tuning run.
    """

    def __init__(self, corner, band, vctrl, code, pause=None):
        self.corner = corner
        self.code = code
        low_at, _, self.stop = read_times()
        pause = low_at if pause is None else pause
        self.session = spice.Session(corner, f"trim{code:02d}", held_deck(corner, band, code, vctrl, detector=True))
        # ngspice may report this first pause as 'Too many iterations without
        # convergence', a message left from the direct operating-point attempt
        # that gmin stepping replaced. The run goes on whole from the pause.
        try:
            reply = self.session.send(f"stop after {math.ceil(pause / TMAX)}", transient(self.stop), "delete all")
            if "simulation interrupted" not in reply:
                raise BenchError(f"code {code}: the run did not pause before {pause:.4g} s")
            self.reached = self.last_point()
        except (spice.SimulationError, BenchError):
            self.session.close()
            raise

    def last_point(self):
        return self.session.value("time[length(time)-1]")

    def advance(self, moment):
        """Step the held run until its last point is at or past moment."""
        if moment >= self.stop:
            raise BenchError(f"code {self.code}: {moment:.4g} s is not before the end of the run")
        for _ in range(STEP_TRIES):
            if self.reached >= moment:
                return
            self.session.send(f"step {math.ceil((moment - self.reached) / TMAX)}")
            self.reached = self.last_point()
        raise BenchError(f"code {self.code}: run not at {moment:.4g} s after {STEP_TRIES} steps")

    def decision(self, swap):
        moment = read_times()[swap]
        self.advance(moment)
        time, _, _, out, _ = write_waves(self.session)
        decision = int(level_at(time, out, moment) > self.corner["vdd"] / 2)
        print(f"code {self.code:2d}: swap {('low', 'high')[swap]} decision {decision}", file=sys.stderr)
        return decision

    def frequency(self):
        """Ring frequency over the span of a tuning run, with the detector running."""
        self.advance(FREQ_STOP)
        time, p1, vreg, _, _ = write_waves(self.session)
        inside = time <= FREQ_STOP
        late = inside & (time >= FREQ_START)
        return frequency(time[inside], p1[inside], float(np.mean(vreg[late])) / 2, FREQ_START)

    def finish(self):
        """time, p1, vreg and the detector's copy over the whole run."""
        if self.reached < self.stop:
            self.session.send("resume", stop=self.stop)
            self.reached = self.last_point()
        time, p1, vreg, _, copy = write_waves(self.session)
        if not math.isclose(time[-1], self.stop, rel_tol=1e-6):
            raise BenchError(f"code {self.code}: run ends at {time[-1]:.4g} s, not {self.stop:.4g} s")
        return time, p1, vreg, copy

    def close(self):
        self.session.close()


def code_balance(time, p1, vreg, copy):
    late = time >= time[-1] - DUTY_WINDOW
    return balance(time[late], p1[late], copy[late], float(np.mean(vreg[late])))


def code_duty(time, p1, vreg):
    late = time >= time[-1] - DUTY_WINDOW
    return duty_cycle(time[late], p1[late], float(np.mean(vreg[late])) / 2)


def main():
    runs = {}
    trials = []
    try:
        corner = spice.environment()

        # The reset code's run, which the search reads first, stands in for the
        # last tuning run when its own frequency is clearly inside the tolerance.
        def trial(band, vctrl):
            for _, run in trials:
                run.close()
            trials[:] = [(vctrl, CodeRun(corner, band, vctrl, trim_search.RESET_CODE, pause=FREQ_STOP))]
            estimate = trials[0][1].frequency()
            print(f"band {band}, vctrl {vctrl:.5f} V: {estimate / 1e6:.2f} MHz with the detector running",
                  file=sys.stderr)
            return estimate

        band, vctrl, found = tune(corner, trial=trial)
        print(f"band {band}, vctrl {vctrl:.4f} V, {found / 1e6:.1f} MHz at the reset code", file=sys.stderr)
        for tried, run in trials:
            if tried == vctrl:
                runs[trim_search.RESET_CODE] = run
            else:
                run.close()
        trials.clear()

        def decide(code, swap):
            if code not in runs:
                runs[code] = CodeRun(corner, band, vctrl, code)
            return runs[code].decision(swap)

        result, order = trim_search.search_decisions(decide)
        print(f"codes read in order: {order}", file=sys.stderr)
        if result.code not in runs:
            runs[result.code] = CodeRun(corner, band, vctrl, result.code)
        time, p1, vreg, copy = runs[result.code].finish()
        print("runs ended at " + ", ".join(f"{run.reached * 1e9:.2f} ns (code {code})" for code, run in runs.items()),
              file=sys.stderr)
        duty = code_duty(time, p1, vreg)
        share = code_balance(time, p1, vreg, copy)
        late = time >= time[-1] - DUTY_WINDOW
        ring = frequency(time[late], p1[late], float(np.mean(vreg[late])) / 2, time[late][0])
    except (spice.SimulationError, measure.MeasureError, trim_search.TrimError, BenchError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        for run in [*runs.values(), *(run for _, run in trials)]:
            run.close()

    print(f"error_pct = {abs(share - 50):.4f}")
    print(f"balance_pct = {share:.4f}")
    print(f"duty_pct = {duty:.4f}")
    print(f"trim_code = {result.code}")
    print(f"trim_fails = {int(result.trim_fail)}")
    for swap, name in zip(trim_search.SWAP_STATES, ("crossing_swap_low", "crossing_swap_high")):
        if result.crossings[swap] is not None:
            print(f"{name} = {result.crossings[swap]}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"ring_mhz = {ring / 1e6:.2f}")
    print(f"codes_read = {len(order)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
