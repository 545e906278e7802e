# ==============================================================================
# settling_mixed.py    transistor pump and filter around a behavioural oscillator
# ==============================================================================

import math
import resource
from dataclasses import dataclass

import numpy as np

from benches import spice
from benches.loop_umaring import FREF, pfd_idle, reference_wave
from model import measure, settling

PERIOD          = 1 / FREF
ACQUIRE_CYCLES  = 400          # ref edges of the first part, from the preset
SETTLE_CYCLES   = 80           # ref edges of the second part
LOCK_CYCLES     = ACQUIRE_CYCLES + SETTLE_CYCLES
WINDOW          = 16           # ref cycles of the lock error and the mean error
LOCK_LIMIT      = settling.LOCK_LIMIT
PRESET_STEP     = settling.PRESET_STEP
FB_LATE         = settling.FB_LATE
TMAX            = 200e-12      # probe and second part
ACQUIRE_TMAX    = 800e-12
CHGTOL          = 1e-18        # C, probe and second part
SPLIT           = 0.75         # of a ref period after the last edge of the first part
PROBE_STOP      = 40e-9        # s, ref held low while the first fb edge is found
SHARPNESS       = 20           # slicer gain on sin(2 pi phase)
COLD            = 0.0          # degC, below which the first part marks each ref edge
MARKS           = tuple(k * 100e-12 for k in range(2, 11))   # s, after each rising ref ramp starts
CARRIED         = ("vctrl", "xfilter.zero", "tune", "phase")

RUN = ("settling run: schematic PFD, charge_pump, bias, loop_filter and regulator (ring stood in "
       "for by its supply load), behavioural oscillator and divide-by-16 fitted to this corner")


class MixedError(RuntimeError):
    pass


@dataclass
class Oscillator:
    vlock:  float          # V, vctrl giving N*fref
    kappa:  float          # 1/V, slope of log frequency against vctrl
    f_reg:  float          # Hz, regulator pole


@dataclass
class Result:
    ref_edges:   np.ndarray        # s, at the PFD input
    fb_edges:    np.ndarray        # s, at the PFD input
    times:       np.ndarray        # ref edges paired with fb, s
    errors:      np.ndarray        # fb minus ref, s
    lock_error:  float             # s, largest over the last WINDOW cycles
    mean_error:  float             # s, signed mean over the same cycles
    drift:       float             # s, mean error less that of the WINDOW cycles before
    lock_time:   float             # s, from the first ref edge, None when never within limit
    lock_cycles: int
    vctrl_end:   float             # V, mean over the last WINDOW cycles
    trace:       dict              # time and vctrl
    cpu_seconds: float


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------

def lock_figures(ref_edges, fb_edges, cycles=WINDOW, limit=LOCK_LIMIT):
    """Lock error, signed mean error, lock time and lock cycles from edge times.

    Every ref edge of the last cycles must have its own fb edge within half a
    ref period, so a missing, doubled or slipped fb edge fails instead of
    pairing twice with a neighbour.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    times, errors = measure.phase_error(ref_edges, fb_edges)
    if times.size < 2 * cycles:
        raise measure.MeasureError(f"{times.size} paired ref edges, {2 * cycles} needed")
    if times[-1] != ref_edges[-1]:
        raise measure.MeasureError("the last ref edge has no fb edge, so the run ended early")

    half = 0.5 * measure.period(ref_edges)
    last = errors[-cycles:]
    partners = np.asarray(fb_edges, dtype=float)
    partners = partners[(partners > times[-cycles] - half) & (partners < times[-1] + half)]
    if partners.size != cycles or np.any(np.abs(last) >= half):
        raise measure.MeasureError(f"{partners.size} fb edges against {cycles} ref edges at the end "
                                   "of the run, so fb is not locked")

    try:
        locked_at = measure.lock_time(times, errors, limit)
    except measure.MeasureError:
        locked_at = None
    return {
        "lock_error":  float(np.max(np.abs(last))),
        "mean_error":  float(np.mean(last)),
        "drift":       float(np.mean(last) - np.mean(errors[-2 * cycles:-cycles])),
        "lock_time":   None if locked_at is None else locked_at - times[0],
        "lock_cycles": None if locked_at is None else int(np.searchsorted(times, locked_at)),
        "times":       times,
        "errors":      errors,
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def fitted_oscillator(start, f_reg):
    """Oscillator meeting N*fref where the open-loop probes put the ring there."""
    if not (start.kappa > 0 and f_reg > 0 and abs(start.error) < 0.01):
        raise MixedError(f"no lock point to fit: kappa {start.kappa!r} per V, "
                         f"probe error {start.error!r}, regulator pole {f_reg!r} Hz")
    return Oscillator(start.vctrl - math.log1p(start.error) / start.kappa, start.kappa, f_reg)


def initial_state(vstart, vdd, phase=0.05):
    """.ic lines of the preset, with fb high and rising when the phase reaches 1."""
    return (f".ic v(vctrl)={vstart:.6f} v(xfilter.zero)={vstart:.6f} v(tune)={vstart:.6f} "
            f"v(phase)={phase}\n{pfd_idle(vdd, 'xpfd')}")


def carried_state(path, data):
    """.ic lines of every node at the end of a part, for the next part to start from.

    wrnodev prints six digits, which leaves the phase, counted in fb cycles
    since the start, up to 8 ps off after 300 cycles. The carried nodes are therefore
    taken from the waveform file's last row, and the phase is wrapped to
    one cycle.
    """
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MixedError(f"no node state to carry on: {error}") from None
    held = [line for line in lines if line.startswith(".ic v(")]
    names = [line[len(".ic v("):line.index(")")] for line in held]
    missing = [node for node in CARRIED if node not in names]
    if len(held) < 20 or missing:
        raise MixedError(f"{path}: {len(held)} node lines, missing {missing}")
    values = {node: float(data[f"v({node})"][-1]) for node in CARRIED}
    values["phase"] -= math.floor(values["phase"])
    kept = [line for line, node in zip(held, names) if node not in values]
    return "\n".join(kept + [f".ic v({node}) = {value:.12g}" for node, value in values.items()])


def deck(site, codes, oscillator, ref_edges, stop, tmax, name, initial, chgtol=None, state=None, marks=()):
    """Body of one part of the run, from the .ic lines in initial."""
    vdd = site["vdd"]
    pole = 1e-3 / (2 * math.pi * oscillator.f_reg)
    icp = "\n".join(f"Vicp{index} icp{index} 0 {vdd * ((codes.icp >> index) & 1):g}" for index in range(5))
    options = "option method=trap" + (f" chgtol={chgtol:g}" if chgtol else "")
    probes = "v(ref) v(fb) " + " ".join(f"v({node})" for node in CARRIED)
    return f"""
{spice.kit_cell('sky130_fd_sc_hd__inv_2')}
Vdd        vdd      0  {vdd}
Venable    enable   0  {vdd}
Vlevel0    level0   0  {vdd}
Vlevel1    level1   0  0
Vpreset    preset   0  0
{icp}

* ------------------------------------------------------------------------------
* Reference drive
* ------------------------------------------------------------------------------

Vsource    source   0  pwl({reference_wave(ref_edges, stop, vdd, marks=marks)})
Rsource    source   ref_in  50
Xdrive1    ref_in 0 0 vdd vdd ref_b  sky130_fd_sc_hd__inv_2
Xdrive2    ref_b  0 0 vdd vdd ref    sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Schematic blocks
* ------------------------------------------------------------------------------

Xbias      enable level0 level1 iref vbn vbp vpreset vdd 0  bias
Xpfd       ref fb up up_b dn dn_b vdd 0  pfd
Xpump      up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 enable iref vctrl vdd 0  charge_pump
Xfilter    vctrl preset vpreset 0  loop_filter
Xregulator vctrl vreg enable vbn vdd 0  regulator

* ring stood in for by its supply current, as in the spur bench
Rring      vreg     0  700
Cring      vreg     0  2p

* top-level wire estimates
Cw_vctrl   vctrl    0  5f
Cw_iref    iref     0  3f
Cw_vbn     vbn      0  3f
Cw_vbp     vbp      0  3f
Cw_vpreset vpreset  0  3f
Cw_up      up       0  1f
Cw_up_b    up_b     0  1f
Cw_dn      dn       0  1f
Cw_dn_b    dn_b     0  1f
Cw_fb      fb       0  2f

* ------------------------------------------------------------------------------
* Behavioural oscillator and divide-by-16
* ------------------------------------------------------------------------------

* tune follows vctrl through the regulator pole
Btune      0 tune   I = 1e-3 * (v(vctrl) - v(tune))
Ctune      tune     0  {pole:.6e}

* phase in fb cycles on a 1 nF node
Bphase     0 phase  I = 1e-9 * {FREF:.9e} * exp({oscillator.kappa:.6f} * (v(tune) - {oscillator.vlock:.6f}))
Cphase     phase    0  1n
Bfb        fb_src   0  V = {vdd / 2} * (1 + tanh({SHARPNESS} * sin(2 * pi * v(phase))))
Rfb        fb_src   fb_a  200
Xfb1       fb_a 0 0 vdd vdd fb_c  sky130_fd_sc_hd__inv_2
Xfb2       fb_c 0 0 vdd vdd fb    sky130_fd_sc_hd__inv_2

{initial}
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{options}
save {probes}
tran 10p {stop:.9e} 0 {tmax:g}
{f"wrnodev {state}" if state else ""}
wrdata {name}.dat {probes}
.endc
"""


def simulate(site, codes, oscillator, ref_edges, stop, tmax, name, initial, chgtol=None, state=None, marks=()):
    body = deck(site, codes, oscillator, ref_edges, stop, tmax, name, initial, chgtol, state, marks)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(site, name, body, stop)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = measure.read_wrdata(site["dir"] / f"{name}.dat")
    if data["time"][-1] < stop * (1 - 1e-9):
        raise spice.SimulationError(f"{name}.dat ends at {data['time'][-1]:g} s, before {stop:g} s")
    data["cpu"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return data


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(site, codes, oscillator, delay, acquire=ACQUIRE_CYCLES, settle=SETTLE_CYCLES, tmax=TMAX,
        chgtol=CHGTOL, name="settling", preset_step=PRESET_STEP, fb_late=FB_LATE,
        acquire_tmax=ACQUIRE_TMAX):
    """Lock from vctrl preset_step above lock with the first fb edge fb_late behind ref.

    A short probe with ref held low finds the first fb edge at the PFD, and the
    first ref edge is placed fb_late ahead of it through the drive delay. The
    probe needs the tight charge tolerance too, because with the default one
    its fb edge came 85 ps early at ss_hot.

    The run is split in two parts because the static offset balances charges
    of well under 1 fC a cycle, which the default charge tolerance of 10 fC
    cannot resolve, and the tight one costs two to four times the run time a
    cycle. The first part acquires lock with the default tolerance and runs
    through most of the slow tail of C1 that the preset leaves. The second
    starts from its node voltages and settles with chgtol to the static
    offset, which it reaches within about 32 cycles once C1 has settled.
    The first part's TMAX is four times the second's because its points are
    mostly spent in the quiet part of each cycle, and its offset is not a
    figure. The printed lock time rests on the cycle slips after the preset,
    which follow the step control (lock at cycle 159 with 400 ps and 183
    with 800 ps at tt), and no row reads it.

    Below COLD the first part's ref wave has a breakpoint every 100 ps for
    1 ns after each rising ramp (MARKS). The wave is unchanged, but ngspice
    restarts its step at each breakpoint, which keeps the step short through
    the PFD's set and reset, where Newton's iteration cycles at -40 C.
    """
    vdd = site["vdd"]
    vstart = oscillator.vlock + preset_step
    probe = simulate(site, codes, oscillator, [], PROBE_STOP, tmax, f"{name}_probe",
                     initial_state(vstart, vdd), chgtol)
    first = measure.crossings(probe["time"], probe["v(fb)"], vdd / 2)
    if first.size == 0:
        raise MixedError(f"no fb edge within {PROBE_STOP * 1e9:.0f} ns")
    source_start = first[0] - fb_late - delay
    if source_start < 1e-9:
        raise MixedError(f"first fb edge at {first[0] * 1e9:.3f} ns leaves no room for ref")

    # Acquisition
    edges = [source_start + k * PERIOD for k in range(acquire + settle)]
    split = edges[acquire - 1] + SPLIT * PERIOD
    state = site["dir"] / f"{name}_state.ic"
    marks = MARKS if site["temp"] < COLD else ()
    first_part = simulate(site, codes, oscillator, edges[:acquire], split, acquire_tmax, f"{name}_acquire",
                          initial_state(vstart, vdd), state=state.name, marks=marks)

    # Settling from the carried state
    later = [edge - split for edge in edges[acquire:]]
    second_part = simulate(site, codes, oscillator, later, later[-1] + 0.5 * PERIOD, tmax, name,
                           carried_state(state, first_part), chgtol)

    ref_edges, fb_edges, time, vctrl = [], [], [], []
    for part, offset in ((first_part, 0.0), (second_part, split)):
        ref_edges.append(measure.crossings(part["time"], part["v(ref)"], vdd / 2) + offset)
        fb_edges.append(measure.crossings(part["time"], part["v(fb)"], vdd / 2) + offset)
        time.append(part["time"] + offset)
        vctrl.append(part["v(vctrl)"])
    ref_edges, fb_edges = np.concatenate(ref_edges), np.concatenate(fb_edges)
    time, vctrl = np.concatenate(time), np.concatenate(vctrl)
    if ref_edges.size != acquire + settle:
        raise measure.MeasureError(f"{ref_edges.size} ref edges in the settling run, {acquire + settle} sent")

    found = lock_figures(ref_edges, fb_edges)
    window = time >= ref_edges[-WINDOW]
    vctrl_end = np.trapezoid(vctrl[window], time[window]) / (time[window][-1] - time[window][0])
    return Result(ref_edges, fb_edges, found["times"], found["errors"], found["lock_error"],
                  found["mean_error"], found["drift"], found["lock_time"], found["lock_cycles"],
                  float(vctrl_end),
                  {"time": time, "vctrl": vctrl}, probe["cpu"] + first_part["cpu"] + second_part["cpu"])
