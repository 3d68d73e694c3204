"""The PLL's transistor deck as the loop and pump benches build it."""

import numpy as np

from . import measure, sim

FREF = 100e6
RATIO = 32
STEP = 6.25e-12

# Decks of the whole loop or oscillator factor and solve their matrix with KLU, in about half the
# time of the default solver and to within a femtosecond of its edges. With KLU, .noise reads
# wrong and a transient after a reset stops with "out of memory", so decks with either must not
# take these options.
OPTIONS = ".options method=trap klu"
LEVELS = ("spice/divider.spice", "spice/pll.spice")

INSTANCE = """xpll ref_in clk_out ref_pfd fb_pfd vctrl band4 band3 band2 band1 band0 pfd_rst pre_en pre_enb
+ bias_en above below vdd vss pll"""

# the monitor's input stage, idle, and the logic's branches on ref and fb
LOADS = """xmib ref_pfd fb_pfd mcal men mref msig vdd vss moninbuf
rmcal mcal vss 1k
rmen men vss 1k
cclkr ref_pfd vss 6f
cclkf fb_pfd vss 6f
cout clk_out vss 100f
cab above vss 5f
cbe below vss 5f"""


def levels(root):
    return "\n".join(f".include {root / path}" for path in LEVELS)


def statements(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def instances(root, names):
    """The instance lines of spice/pll.spice with the given names, in the order asked, so that
    a block deck connects each block exactly as the loop does."""
    found = {}
    for line in statements((root / "spice" / "pll.spice").read_text()):
        name = line.split()[0].lower()
        if name in names:
            found[name] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise sim.SimError(f"spice/pll.spice has no instance {', '.join(missing)}")
    return "\n".join(found[name] for name in names)


def band_sources(vdd, band):
    lines = []
    for bit in range(5):
        level = vdd if (band >> bit) & 1 else 0
        lines.append(f"vb{bit} b{bit}_src 0 {level:.6g}\nrb{bit} b{bit}_src band{bit} 1k")
    return "\n".join(lines)


# the tank nodes that kick sets, which a .nodeset must leave alone
KICKED = ("xpll.outp", "xpll.outn")


def kick(vdd):
    """Initial conditions that start the oscillator from a small imbalance."""
    return f".ic v(xpll.outp)={vdd + 0.05:.6g} v(xpll.outn)={vdd - 0.05:.6g}"


RAMP = 2e-9


def forcing(low, high, segment):
    """PWL of the forced control voltage: low, a linear ramp, then high."""
    return f"pwl(0 {low:.6g} {segment:.6g} {low:.6g} {segment + RAMP:.6g} {high:.6g})"


def kvco_deck(ctx, root, band, center, name, offset=0.05, segment=12e-9):
    """vctrl forced at center - offset, ramped, then held at center + offset, PFD in reset."""
    vdd = ctx.vdd
    low, high = center - offset, center + offset
    return f"""* oscillator gain of the pll at {center:.4g} V, {ctx.corner} at {ctx.temp:g} C
{ctx.preamble()}{levels(root)}
vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
{band_sources(vdd, band)}
vref ref_in 0 0
vrst pfd_rst 0 {vdd:.6g}
vpen pre_en 0 0
vpenb pre_enb 0 {vdd:.6g}
ren bias_en vdd 1k
vforce force 0 {forcing(low, high, segment)}
rforce force vctrl 10
{INSTANCE}
{LOADS}
{kick(vdd)}
.options method=trap
.save v(xpll.outp) v(xpll.outn) v(vctrl) i(vforce)
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.6g} {2 * segment + RAMP:.6g} 0 {STEP:.6g}
wrdata {name}.txt v(xpll.outp) v(xpll.outn) v(vctrl) i(vforce)
.endc
.end
"""


def kvco_measured(ctx, root, band, center, name="kvco", offset=0.05, segment=12e-9):
    """Oscillator gain in Hz/V about center, from the tank's differential crossings, and the
    capacitance on vctrl (filter included) while the tank runs, from the current of the ramp."""
    sim.run(kvco_deck(ctx, root, band, center, name, offset, segment), ctx.folder, name)
    wave = sim.read_wrdata(ctx.folder / f"{name}.txt", ["v(xpll.outp)", "v(xpll.outn)", "v(vctrl)", "i(vforce)"])
    edges = measure.differential(wave["time"], wave["v(xpll.outp)"], wave["v(xpll.outn)"], "rise")
    settle = 4e-9
    low = edges[(edges > settle) & (edges < segment)]
    high = edges[(edges > segment + RAMP + settle) & (edges < 2 * segment + RAMP)]
    gain = (measure.mean_frequency(high) - measure.mean_frequency(low)) / (2 * offset)
    if not np.isfinite(gain) or gain <= 0:
        raise measure.MeasureError(f"oscillator gain {gain} is not positive")
    period = 1 / measure.mean_frequency(low)
    capacitance, _ = measure.ramp_admittance(wave["time"], -wave["i(vforce)"], wave["v(vctrl)"],
                                             segment + 0.15 * RAMP, segment + 0.85 * RAMP, period)
    return gain, capacitance
