#!/usr/bin/env python3
# ==============================================================================
# spur.py    reference spur of the pump ripple on vctrl
# ==============================================================================

import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                  # noqa: E402
from benches.blocks import control_window, references      # noqa: E402
from model import rules                                    # noqa: E402

FREF          = 62.5e6       # Hz
RATIO         = 16
TARGET        = RATIO * FREF
GAIN_GUESS    = 2.5          # Kvco over f, per volt, to place the two gain points
GAIN_STEP     = 0.025        # V either side of the 1 GHz estimate
COUNT_CYCLES  = 1024
TRIM_RESET    = 8
BANDS         = 8

RING_SETTLE   = 10e-9        # the ring's start-up has settled to 0.2 % by 9 ns
SCAN_CYCLES   = 8            # clk_out cycles per band when choosing the band
GAIN_CYCLES   = 16           # clk_out cycles per gain point
SLOWEST       = 0.6e9        # Hz, lowest band frequency the scan must count
RING_TMAX     = 10e-12       # 100 steps a cycle at 1 GHz

FIRST_REF     = 2e-9         # first ref edge
LOOP_SETTLE   = 0.4e-6       # the fref ripple is within 3 % of its final value by 0.3 us
SPUR_CYCLES   = 8
LOOP_TMAX     = 50e-12       # 320 steps a reference cycle
GRID          = 512          # resampled points a reference cycle for the DFT


class SpurError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def read_columns(path, names):
    """Named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpurError(f"{path}: no such file, so the simulation wrote no waveform")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise SpurError(f"{path}: fewer than two rows of data")
    header = [name.lower() for name in rows[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SpurError(f"{path}: no column {', '.join(missing)} in the header {rows[0]}")
    if any(len(row) != len(header) for row in rows[1:]):
        raise SpurError(f"{path}: rows of unequal length")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise SpurError(f"{path}: a value is not a number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise SpurError(f"{path}: NaN or infinite values")
    return [table[:, header.index(name.lower())] for name in names]


def fref_amplitude(time, values, fref=FREF, cycles=SPUR_CYCLES, grid=GRID):
    """Amplitude of the fref component over the last whole cycles of a waveform.

    The window is resampled onto a uniform grid and its straight-line fit is
    removed first, because a slow residual settling would otherwise leak into
    the fref bin.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SpurError("time and values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpurError("the waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time is not strictly increasing")
    if fref <= 0 or cycles < 1:
        raise SpurError("fref and the number of cycles must be positive")
    span = cycles / fref
    start = time[-1] - span
    if start < time[0]:
        raise SpurError(f"the waveform covers {(time[-1] - time[0]) * fref:.2f} cycles, fewer than {cycles}")

    points = cycles * grid
    sample = start + span * np.arange(points) / points
    level = np.interp(sample, time, values)
    level = level - np.polyval(np.polyfit(sample - start, level, 1), sample - start)
    phasor = np.sum(level * np.exp(-2j * math.pi * fref * (sample - start))) * 2 / points
    return float(abs(phasor))


def spur_dbc(kvco, amplitude, fref=FREF):
    """Sideband of a sinusoidal ripple of this amplitude on vctrl, relative to the carrier."""
    if not (kvco > 0 and amplitude > 0 and fref > 0):
        raise SpurError(f"spur needs positive Kvco, ripple and fref, not {kvco}, {amplitude}, {fref}")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def pump_code(kvco, span, ratio=RATIO, fref=FREF):
    """icp that the controller sets from the gain count of this Kvco over the level span."""
    delta = kvco * span * COUNT_CYCLES / (ratio * fref)
    return rules.icp_from_gain(int(round(delta)), rules.K_ICP)


# ------------------------------------------------------------------------------
# Oscillator gain
# ------------------------------------------------------------------------------

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def ring_deck(vdd, band, vctrl):
    return f"""
Vdd        vdd      0  {vdd}
Vctrl      vctrl    0  {vctrl}
{chr(10).join(f"Vband{index} band{index} 0 {vdd * bit:g}" for index, bit in enumerate(bits(band, 3)))}
{chr(10).join(f"Vtrim{index} trim{index} 0 {vdd * bit:g}" for index, bit in enumerate(bits(TRIM_RESET, 4)))}
Xbias      vdd vdd 0 iref vbn vbp vpreset vdd 0  bias

* iref into a diode like the pump's own, and clk_out into a divider input
XMiref     iref iref vdd vdd  sky130_fd_pr__pfet_01v8  W=32 L=2 nf=8 ad=4.64 as=5.80 pd=34.3 ps=42.9
Xregulator vctrl vreg vdd vbn vdd 0  regulator
Xring      vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 0  ring
Xrestore   p1 clk_out vreg vdd 0  level_restore
Cload      clk_out  0  5f

.ic v(p1)=0 v(p2)={vctrl}
.control
set num_threads=1
option method=trap
"""


def ring_run(vdd, index, band, vctrl, cycles, slowest):
    """Control lines that measure clk_out at one point and print frequency_INDEX."""
    stop = RING_SETTLE + (cycles + 2) / slowest
    lines = "".join(f"alter vband{bit_index} dc={bit * vdd}\n" for bit_index, bit in enumerate(bits(band, 3)))
    return lines + f"""alter vctrl dc={vctrl}
tran 5p {stop:.4g} 0 {RING_TMAX:g}
meas tran first when v(clk_out)={vdd / 2} rise=1 from={RING_SETTLE:g}
meas tran last when v(clk_out)={vdd / 2} rise={cycles + 1} from={RING_SETTLE:g}
let frequency_{index} = {cycles} / (last - first)
print frequency_{index}
"""


def ring_frequencies(corner, name, points, cycles, slowest):
    """clk_out frequency at each (band, vctrl), trim at its reset code."""
    vdd = corner["vdd"]
    body = ring_deck(vdd, *points[0])
    for index, (band, vctrl) in enumerate(points):
        body += ring_run(vdd, index, band, vctrl, cycles, slowest) + "destroy all\n"
    body += ".endc\n"
    text = spice.run(corner, name, body)
    found = spice.values(text, [f"frequency_{index}" for index in range(len(points))])
    return [found[f"frequency_{index}"] for index in range(len(points))]


def band_scan(corner, vctrl):
    """clk_out frequency at vctrl of band 0 and of the bands that bracket 1 GHz.

    Band 0 is run first, and the next run jumps to the band that the 12 %
    band step predicts for 1 GHz. From there the scan steps one band at a
    time toward 1 GHz until two adjacent bands bracket it, or the codes run
    out. Variables that outlive a run are kept in the constants plot, and
    comparisons in let lines use gt because the control language reads > as
    a redirection there.
    """
    vdd = corner["vdd"]
    stop = RING_SETTLE + (SCAN_CYCLES + 2) / SLOWEST
    body = ring_deck(vdd, 0, vctrl) + f"""let band = 0
let fast = -1
let slow = -1
let tries = 0
while tries < {BANDS}
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  let drive = {vdd}*bit0
  alter vband0 dc = $&drive
  let drive = {vdd}*bit1
  alter vband1 dc = $&drive
  let drive = {vdd}*bit2
  alter vband2 dc = $&drive
  tran 5p {stop:.4g} 0 {RING_TMAX:g}
  meas tran first when v(clk_out)={vdd / 2} rise=1 from={RING_SETTLE:g}
  meas tran last when v(clk_out)={vdd / 2} rise={SCAN_CYCLES + 1} from={RING_SETTLE:g}
  let frequency = {SCAN_CYCLES}/(last - first)
  set frequency = "$&frequency"
  setplot const
  destroy all
  set band_now = "$&band"
  echo "frequency_$band_now = $frequency"
  let frequency = $frequency
  let above = frequency gt {TARGET:g}
  if above = 1
    let fast = band
    let next = band + 1
  else
    let slow = band
    let next = band - 1
  end
  if tries = 0
    let guess = floor(ln(frequency/{TARGET:g})/ln(1.12) + 0.5)
    if guess > 0
      let next = guess
      if guess > {BANDS - 1}
        let next = {BANDS - 1}
      end
    end
  end
  if fast >= 0
    if slow - fast = 1
      break
    end
  end
  if next < 0
    break
  end
  if next > {BANDS - 1}
    break
  end
  let band = next
  let tries = tries + 1
end
.endc
"""
    text = spice.run(corner, "bands", body)
    frequencies = {}
    for band in range(BANDS):
        hits = re.findall(rf"(?im)^\s*frequency_{band}\s*=\s*({spice.NUMBER})\s*$", text)
        if hits:
            frequencies[band] = float(hits[-1])
    if 0 not in frequencies:
        raise SpurError("the band scan printed no frequency for band 0")
    return frequencies


def oscillator_gain(corner):
    """Band nearest 1 GHz at mid-window, Kvco there, and the vctrl giving 1 GHz."""
    vdd = corner["vdd"]
    low, high = control_window(vdd)
    middle = (low + high) / 2
    at_middle = band_scan(corner, middle)
    band = min(at_middle, key=lambda index: (abs(at_middle[index] - TARGET), index))

    guess = middle + (TARGET - at_middle[band]) / (GAIN_GUESS * at_middle[band])
    guess = min(max(guess, low + GAIN_STEP), high - GAIN_STEP)
    points = [(band, guess - GAIN_STEP), (band, guess + GAIN_STEP)]
    low, high = ring_frequencies(corner, "gain", points, GAIN_CYCLES, 0.8 * TARGET)
    kvco = (high - low) / (2 * GAIN_STEP)
    if kvco <= 0:
        raise SpurError(f"band {band} does not tune: {low / 1e6:.1f} MHz and {high / 1e6:.1f} MHz "
                        f"at {guess - GAIN_STEP:.3f} V and {guess + GAIN_STEP:.3f} V")
    locked = guess + (TARGET - (low + high) / 2) / kvco
    return band, kvco, locked


# ------------------------------------------------------------------------------
# Detector, pump and filter with a behavioural oscillator
# ------------------------------------------------------------------------------

def settled_ripple(corner, kvco, locked, icp):
    vdd = corner["vdd"]
    period = 1 / FREF
    stop = LOOP_SETTLE + SPUR_CYCLES * period
    # Phase in fb cycles starts so that the first fb edge meets the first ref edge.
    phase = -(FIRST_REF + 50e-12) * FREF
    body = f"""
{spice.kit_cell('sky130_fd_sc_hd__inv_2')}
Vdd        vdd      0  {vdd}
{chr(10).join(f"Vicp{index} icp{index} 0 {vdd * bit:g}" for index, bit in enumerate(bits(icp, 5)))}
Xbias      vdd vdd 0 iref vbn vbp vpreset vdd 0  bias

* reference with 100 ps edges
Vsource    ref_src  0  pulse(0 {vdd} {FIRST_REF:g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
Rsource    ref_src  ref_a  200
Xref1      ref_a 0 0 vdd vdd ref_b  sky130_fd_sc_hd__inv_2
Xref2      ref_b 0 0 vdd vdd ref    sky130_fd_sc_hd__inv_2

Xpfd       ref fb up up_b dn dn_b vdd 0  pfd
Xpump      up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 vdd iref vctrl vdd 0  charge_pump
Xfilter    vctrl 0 vpreset 0  loop_filter

* vctrl feeds the regulator, whose ring is stood in for by its 1.5 mA supply current
Xregulator vctrl vreg vdd vbn vdd 0  regulator
Rring      vreg     0  700
Cring      vreg     0  2p
Cw_vctrl   vctrl    0  5f

* Oscillator and divide-by-16 as one phase integrator, in fb cycles on a 1 nF node
Bphase     0 phase  I = 1e-9 * ({TARGET:g} + {kvco:g} * (v(vctrl) - {locked:.6f})) / {RATIO}
Cphase     phase    0  1n
Bfb        fb_src   0  V = {vdd / 2} * (1 + tanh(20 * sin(2 * pi * v(phase))))
Rfb        fb_src   fb_a  200
Xfb1       fb_a 0 0 vdd vdd fb_b  sky130_fd_sc_hd__inv_2
Xfb2       fb_b 0 0 vdd vdd fb    sky130_fd_sc_hd__inv_2

.ic v(vctrl)={locked:.6f} v(xfilter.zero)={locked:.6f} v(phase)={phase:.6f}
.control
set num_threads=1
option method=trap
save v(vctrl)
tran 10p {stop:.6g} 0 {LOOP_TMAX:g}
set wr_vecnames
set wr_singlescale
wrdata spur.dat v(vctrl)
.endc
"""
    spice.run(corner, "spur", body)
    time, vctrl = read_columns(corner["dir"] / "spur.dat", ["time", "v(vctrl)"])
    if time[-1] < stop * 0.999:
        raise SpurError(f"the loop run stopped at {time[-1] * 1e6:.3f} us, short of {stop * 1e6:.3f} us")
    return fref_amplitude(time, vctrl)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        corner = spice.environment()
        levels, _, _ = references(corner)
        span = levels[2] - levels[0]
        band, kvco, locked = oscillator_gain(corner)
        icp = pump_code(kvco, span)
        ripple = settled_ripple(corner, kvco, locked, icp)
        spur = spur_dbc(kvco, ripple)
    except (spice.SimulationError, SpurError, rules.RuleError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"vctrl_lock = {locked:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"level_span_v = {span:.4f}")
    print(f"icp_code = {icp}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
