# ==============================================================================
# loop_umaring.py    whole umaring on transistors and its preset codes
# ==============================================================================

from dataclasses import dataclass

from benches import spice
from benches.band_choice import LEVELS, BandError, Tuner, search
from benches.blocks import TRIM_RESET, references, sources
from model import corner as model_corner
from model import measure, rules

FREF        = 62.5e6
RATIO       = 16
LOOP_TMAX   = 20e-12       # 50 points a cycle at 1 GHz
REF_RAMP    = 100e-12
ROOT        = spice.ROOT


@dataclass
class Codes:
    levels:      list           # V, vpreset at levels 0, 1 and 2
    unit_up:     float          # A
    unit_dn:     float          # A
    points:      dict           # Hz, clk_out at each (band, level) measured
    band:        int
    cal_fail:    bool
    delta:       int            # gain count of the band
    icp:         int
    vlock:       float          # V, lock point of the band at N = 16
    kvco:        float          # Hz/V there
    batches:     int = 0        # tuning decks run

    @property
    def curve(self):
        return [self.points[(self.band, level)] for level in range(LEVELS)]


# ------------------------------------------------------------------------------
# Preset codes from the block benches
# ------------------------------------------------------------------------------

def controller_codes(site):
    """Band, icp and lock point that the controller's rules give at this corner.

    Only the tuning points that the band choice at N = 16 rests on are
    measured. The model bench measures the whole table.
    """
    levels, unit_up, unit_dn = references(site)
    tuner = Tuner(site, levels)
    choices, points = search(tuner, (RATIO,))
    return band_codes(levels, unit_up, unit_dn, points, choices[RATIO], tuner.batches)


def band_codes(levels, unit_up, unit_dn, points, choice, batches=0):
    """Gain count, icp and lock point of the chosen band from its three tuning points."""
    missing = [level for level in range(LEVELS) if (choice.band, level) not in points]
    if missing:
        raise BandError(f"band {choice.band} was chosen without its levels {missing}")
    curve = [points[(choice.band, level)] for level in range(LEVELS)]
    counts = [rules.count(value, RATIO) for value in curve]
    delta = counts[2] - counts[0]
    try:
        vlock, kvco = model_corner.lock_point(levels, curve, RATIO * FREF)
    except model_corner.CornerError as error:
        raise spice.SimulationError(str(error)) from None
    return Codes(levels, unit_up, unit_dn, dict(points), choice.band, choice.cal_fail, delta,
                 rules.icp_from_gain(delta), float(vlock), float(kvco), batches)


# ------------------------------------------------------------------------------
# Whole umaring deck
# ------------------------------------------------------------------------------

def reference_wave(edges, stop, vdd, period=1 / FREF, marks=()):
    """PWL points of a square ref whose rising ramps are centred on the given times.

    marks are times after the start of each rising ramp at which the high
    level gets a point of its own. They leave the wave unchanged, but ngspice
    takes every PWL point as a breakpoint and restarts its step there.
    """
    marks = [float(mark) for mark in marks]
    if any(not REF_RAMP < mark < period / 2 for mark in marks) or marks != sorted(set(marks)):
        raise ValueError(f"ref marks {marks} must rise strictly within the high level "
                         f"({REF_RAMP * 1e12:.0f} to {period / 2 * 1e12:.0f} ps)")
    points = ["0 0"]
    for edge in edges:
        if edge - REF_RAMP / 2 >= stop:
            break
        start = edge - REF_RAMP / 2
        points += [f"{start:.6e} 0", f"{start + REF_RAMP:.6e} {vdd}"]
        points += [f"{start + mark:.6e} {vdd}" for mark in marks]
        points += [f"{start + period / 2:.6e} {vdd}", f"{start + period / 2 + REF_RAMP:.6e} 0"]
    return " ".join(points)


def ref_delay(site, edge=2e-9, stop=6e-9):
    """Delay of the ref drive chain into the PFD, from the source's mid-ramp to ref at vdd/2."""
    vdd = site["vdd"]
    body = f"""
{spice.kit_cell('sky130_fd_sc_hd__inv_2')}
Vdd       vdd      0  {vdd}
Vsource   source   0  pwl({reference_wave([edge], stop, vdd)})
Rsource   source   ref_in  50
Xdrive1   ref_in 0 0 vdd vdd ref_b  sky130_fd_sc_hd__inv_2
Xdrive2   ref_b  0 0 vdd vdd ref    sky130_fd_sc_hd__inv_2
Vfb       fb       0  0
Xpfd      ref fb up up_b dn dn_b vdd 0  pfd
{pfd_idle(vdd, "xpfd")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop:.6e} 0 5p
wrdata loop_ref_delay.dat v(ref)
.endc
"""
    spice.run(site, "loop_ref_delay", body)
    data = measure.read_wrdata(site["dir"] / "loop_ref_delay.dat")
    crossing = measure.crossings(data["time"], data["v(ref)"], vdd / 2)
    if crossing.size != 1:
        raise measure.MeasureError(f"{crossing.size} ref edges in the drive-delay run, one expected")
    return float(crossing[0] - edge)


def pfd_idle(vdd, instance="xdut.xpfd"):
    """.ic lines that start both PFD flip-flops cleared, with ref low and fb high.

    With fb high under reset the fb flip-flop has a second DC solution with dn
    set, and from it the pump pulled vctrl 60 mV down before the first ref
    edge at ff_cold.
    """
    nodes = {"ref_n1": vdd, "ref_n2": vdd, "ref_n3": vdd, "ref_n4": 0, "up_q": 0, "up_qb": vdd,
             "fb_n1": 0, "fb_n2": vdd, "fb_n3": 0, "fb_n4": vdd, "dn_q": 0, "dn_qb": vdd,
             "clr_b": vdd}
    return "\n".join(f".ic v({instance}.{name})={value}" for name, value in nodes.items())


def transient(stop):
    return f"tran 20p {stop:.9e} 0 {LOOP_TMAX:g}"


def closed_loop_deck(site, codes, vstart, ref_edges, stop, pump=True,
                     probes=("v(ref)", "v(fb)", "v(vctrl)", "i(vdd)"), commands=()):
    """The whole umaring from the codes and vctrl, ref rising at ref_edges (source side).

    With pump False the pump is disabled and vctrl stays on the filter, which
    gives the open-loop frequency. The control section saves the probes and
    then runs only the given commands.
    """
    vdd = site["vdd"]
    control = "\n".join(commands)
    return f"""
.include "{ROOT / 'cells/umaring.spice'}"
{spice.kit_cell('sky130_fd_sc_hd__inv_2')}
Vdd       vdd      0  {vdd}
Vsource   source   0  pwl({reference_wave(ref_edges, stop, vdd)})
Rsource   source   ref_in  50
Xdrive1   ref_in 0 0 vdd vdd ref_b  sky130_fd_sc_hd__inv_2
Xdrive2   ref_b  0 0 vdd vdd ref    sky130_fd_sc_hd__inv_2
Venable   enable   0  {vdd}
Vpump     pump_on  0  {vdd if pump else 0}
Vpreset   preset   0  0
Vlevel0   level0   0  {vdd}
Vlevel1   level1   0  0
Vreset    reset    0  pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vduty_clk duty_clk 0  0
Vswap     swap     0  0
Vduty_en  duty_enable 0 0
{sources('icp', codes.icp, 5, vdd)}
{sources('band', codes.band, 3, vdd)}
{sources('trim', TRIM_RESET, 4, vdd)}
{sources('ndiv', RATIO // 2, 4, vdd)}
Xdut ref reset enable preset pump_on level0 level1
+ icp0 icp1 icp2 icp3 icp4 band0 band1 band2 trim0 trim1 trim2 trim3
+ ndiv0 ndiv1 ndiv2 ndiv3 duty_clk swap duty_enable
+ clk_out fb duty_out vctrl vreg vdd 0  umaring
Cload     clk_out  0  10f
.ic v(vctrl)={vstart} v(xdut.xfilter.zero)={vstart} v(xdut.p1)=0 v(xdut.p2)={vstart}
{pfd_idle(vdd)}
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(probes)}
{control}
.endc
"""


def closed_loop(site, codes, vstart, ref_edges, stop, name, pump=True,
                probes=("v(ref)", "v(fb)", "v(vctrl)", "i(vdd)")):
    """closed_loop_deck run straight through to stop, and its probes."""
    body = closed_loop_deck(site, codes, vstart, ref_edges, stop, pump, probes,
                            (transient(stop), f"wrdata {name}.dat {' '.join(probes)}"))
    spice.run(site, name, body, stop)
    data = measure.read_wrdata(site["dir"] / f"{name}.dat")
    if data["time"][-1] < stop * (1 - 1e-9):
        raise spice.SimulationError(f"{name}.dat ends at {data['time'][-1]:g} s, before {stop:g} s")
    return data
