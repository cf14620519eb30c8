"""Decks of the model bench: the blocks whose responses the model is fitted to, and the agreement run."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from shaper import step_response, synthesize  # noqa: E402

SHAPER_HIERARCHY = ["shaper_cr", "shaper_pole", "shaper_mfb", "slow_shaper"]

# Timing of each pulse from its step, as in the held bench and the channel
PERIOD = 2.5e-6
FIRST_STEP = 0.2e-6
WRITE_DELAY = 0.1e-6
WRITE_TIME = 0.65e-6
GAP_TIME = 50e-9
READ_TIME = 1.0e-6
VALID_DELAY = 0.4e-6
STEP_RISE = 20e-9

# Traces are written on a 1 ns grid. A largest step of 4 ns raised the agreement run's held values by 0.26 mV or
# less against 2 ns at typ and slow_cold, and lowered the agreement by 0.011 %FS, for 30% less time.
OUTPUT_STEP = "1n"
MAX_STEP = "4n"

# Shaper fit: one mid-range step
# The shaper starts from its operating point, so a short flat span before the step gives the baseline.
SHAPER_ELECTRONS = 5000
SHAPER_STEP = 0.3e-6
SHAPER_STOP = 4.3e-6

# Stretcher fit: pulses of the synthesised shape at fractions of full scale, the last with a long read
STRETCHER_FRACTIONS = (0.12, 0.37, 0.62, 0.87)
DROOP_READ_TIME = 3.0e-6
STRETCHER_SOURCE_OHMS = 200

# Trigger fit: a fine staircase around the threshold, then pulses for the delay and width
TRIGGER_FINE = tuple(range(250, 625, 25))
TRIGGER_LARGE = (1000, 2500, 5000, 10000)
TRIGGER_START = 1.0e-6
TRIGGER_SPACING = 0.5e-6

# Agreement: seven charges over 5 to 95% of the 10000 e full scale
AGREEMENT_ELECTRONS = (500, 2000, 3500, 5000, 6500, 8000, 9500)


# Untrimmed code 3 on the trim pins T0 T1 T2 T0B T1B T2B
# The pins are tied to the rails, where the channel's level shifters hold them, so that no static shifter is
# simulated.
TRIM_PINS = "vdd vdd 0 0 0 vdd"


def pwl(points, per_line=6):
    """A PWL source's point list, continued over several lines."""
    pairs = [f"{time:.6e} {value:.6e}" for time, value in points]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def staircase(times, electrons):
    """Preamplifier source steps of the given charges, each rising over STEP_RISE."""
    points = [(0.0, "0")]
    total = 0
    for time, charge in zip(times, electrons):
        points.append((time, f"{{{total}*electron}}"))
        total += charge
        points.append((time + STEP_RISE, f"{{{total}*electron}}"))
    pairs = [f"{time:.6e} {value}" for time, value in points]
    lines = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def phase_sources(starts, read_times):
    """Logic phases of the held bench, each pulse written from its step and read after one gap."""
    edge = 1e-9
    track, write, read, valid = [(0.0, 1)], [(0.0, 1)], [(0.0, 0)], [(0.0, 0)]
    for start, read_time in zip(starts, read_times):
        write_start = start + WRITE_DELAY
        read_start = write_start + WRITE_TIME + GAP_TIME
        read_end = read_start + read_time
        track += [(write_start, 1), (write_start + edge, 0),
                  (read_end + GAP_TIME, 0), (read_end + GAP_TIME + edge, 1)]
        write += [(write_start + WRITE_TIME, 1), (write_start + WRITE_TIME + edge, 0),
                  (read_end + GAP_TIME, 0), (read_end + GAP_TIME + edge, 1)]
        read += [(read_start, 0), (read_start + edge, 1), (read_end, 1), (read_end + edge, 0)]
        valid += [(read_start + VALID_DELAY, 0), (read_start + VALID_DELAY + edge, 1), (read_end, 1),
                  (read_end + edge, 0)]

    def source(name, points):
        pairs = [f"{time:.6e} {{{level}*vddd}}" for time, level in points]
        lines = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
        return f"V{name} {name}_logic 0 pwl(" + "\n+ ".join(lines) + ")"

    return "\n".join([source("trk", track), source("wr", write), source("rd", read), source("valid", valid)])


STRETCHER_LINKS = """* kit buffers and level shifters
XBTRK trk_buffered trk_logic vddd 0 sg13g2_buf_1
XBWR wr_buffered wr_logic vddd 0 sg13g2_buf_1
XBRD rd_buffered rd_logic vddd 0 sg13g2_buf_1
XLTRK trk_buffered trk trkb vddd vdd 0 level_up
XLWR wr_buffered wr wrb vddd vdd 0 level_up
XLRD rd_buffered rd rdb vddd vdd 0 level_up

* wire loads of the stretcher links, and the output load
XWIN st_in 0 cparasitic c=30f
XWDRIVE drive 0 cparasitic c=20f
XWOUT out 0 cparasitic c=20f
CLOAD out 0 5p

XSTRETCHER st_in st_hold st_hold drive out trk wr rd trkb wrb rdb vbn vbp vdd 0 stretcher
XBUFFER drive out out vbn vbp vdd 0 output_buffer"""


class DeckError(Exception):
    pass


def standard_cells():
    """The kit's standard-cell netlists, for the buffers at the phase inputs."""
    if "PDK_ROOT" not in os.environ:
        raise DeckError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / \
        "sg13g2_stdcell.spice"


def includes(header, netlist, cells=(), logic=False):
    lines = [f".include {header}", f".include {netlist}"]
    if logic:
        lines.append(f".include {standard_cells()}")
    lines += [f".include {ROOT / 'circuit' / (cell + '.spice')}" for cell in cells]
    return "\n".join(lines)


def control(stop, vectors, wave):
    names = " ".join(vectors)
    saved = " ".join(f"v({vector})" for vector in vectors)
    lets = "\n".join(f"let {name.replace('.', '_')} = v({name})" for name in vectors)
    written = " ".join(name.replace(".", "_") for name in vectors)
    return f""".control
set num_threads=1
save {saved}
tran {OUTPUT_STEP} {stop} 0 {MAX_STEP}
linearize {names}
{lets}
set wr_singlescale
set wr_vecnames
wrdata {wave} {written}
.endc
.end"""


def shaper_deck(header, netlist, wave="shaper_waves.txt", ac_wave="shaper_ac.txt"):
    return f"""* Squill model fit: slow shaper response to a {SHAPER_ELECTRONS} e step
{includes(header, netlist, SHAPER_HIERARCHY)}
.include {ROOT / 'benches' / 'common' / 'preamplifier.sp'}

VDD vdd 0 {{vdd}}
XBIAS vdd 0 vbn vbp vmid vls vth bias

VSTEP step 0 dc 0 ac 1 pwl(0 0 {SHAPER_STEP:.6e} 0 {SHAPER_STEP + STEP_RISE:.6e} {{{SHAPER_ELECTRONS}*electron}})
XSLOW in shout vmid vls {TRIM_PINS} vbn vbp vdd 0 slow_shaper

* wire and the stretcher input stand-in
XWSHOUT shout 0 cparasitic c=30f
XLOAD shout 0 cparasitic c=100f

.control
set num_threads=1
save v(in) v(xslow.s1out) v(xslow.s2out) v(xslow.s3out) v(shout)
tran {OUTPUT_STEP} {SHAPER_STOP:.6e} 0 {MAX_STEP}
linearize in xslow.s1out xslow.s2out xslow.s3out shout
let xslow_s1out = v(xslow.s1out)
let xslow_s2out = v(xslow.s2out)
let xslow_s3out = v(xslow.s3out)
set wr_singlescale
set wr_vecnames
wrdata {wave} in xslow_s1out xslow_s2out xslow_s3out shout

* Low-frequency gain from IN, whose slope shows the differentiator's zero
ac dec 5 1 10k
let gain_re = real(v(shout)/v(in))
let gain_im = imag(v(shout)/v(in))
wrdata {ac_wave} gain_re gain_im
.endc
.end
"""


def semi_gaussian(peak_time=0.5e-6, span=2.4e-6, step=5e-9):
    """Unit-peak pulse of the synthesised shaper, sampled from its start."""
    design = synthesize(peak_time)
    times = np.arange(0.0, span + step / 2, step)
    shape = step_response(design["poles"], 1.0 / design["differentiator_tau"], times)
    return times, shape / np.max(shape)


def stretcher_starts():
    starts, read_times = [], []
    start = FIRST_STEP
    for number in range(len(STRETCHER_FRACTIONS)):
        read_time = DROOP_READ_TIME if number == len(STRETCHER_FRACTIONS) - 1 else READ_TIME
        starts.append(start)
        read_times.append(read_time)
        start += PERIOD + read_time - READ_TIME
    return starts, read_times


def stretcher_deck(header, netlist, baseline, wave="stretcher_waves.txt", full_scale=1.2):
    starts, read_times = stretcher_starts()
    times, shape = semi_gaussian()
    points = [(0.0, baseline)]
    for start, fraction in zip(starts, STRETCHER_FRACTIONS):
        points += [(start + t, baseline + fraction * full_scale * value) for t, value in zip(times, shape)]
        points.append((start + times[-1] + 5e-9, baseline))
    stop = starts[-1] + WRITE_DELAY + WRITE_TIME + GAP_TIME + read_times[-1] + 0.2e-6
    return f"""* Squill model fit: stretcher and buffer, held value against a shaper-like input
{includes(header, netlist, logic=True)}

VDD vdd 0 {{vdd}}
VDDD vddd 0 {{vddd}}
XBIAS vdd 0 vbn vbp vmid vls vth bias

* input pulses of the synthesised shape on the shaper baseline, through a source resistance
VSOURCE source 0 {pwl(points)}
RSOURCE source st_in {STRETCHER_SOURCE_OHMS} noisy=0

* logic phases, 1 ns edges
{phase_sources(starts, read_times)}

{STRETCHER_LINKS}

{control(f"{stop:.6e}", ["st_in", "out", "valid_logic", "rd_logic"], wave)}
"""


def trigger_times():
    charges = list(TRIGGER_FINE) + list(TRIGGER_LARGE)
    times = [TRIGGER_START + number * TRIGGER_SPACING for number in range(len(charges))]
    return times, charges


def trigger_deck(header, netlist, wave="trigger_waves.txt"):
    times, charges = trigger_times()
    stop = times[-1] + TRIGGER_SPACING
    return f"""* Squill model fit: fast shaper and discriminator on a staircase of charges
{includes(header, netlist, ["fast_shaper"])}
.include {ROOT / 'benches' / 'common' / 'preamplifier.sp'}

VDD vdd 0 {{vdd}}
VDDD vddd 0 {{vddd}}
XBIAS vdd 0 vbn vbp vmid vls vth bias

VSTEP step 0 {staircase(times, charges)}

* slow shaper input bank at code 3, its far side on the S1 virtual ground held at the VMID level
XCIN in slow_vg 0 vdd vdd 0 0 0 vdd vdd 0 trim_cap c=9.4p wsw=6u
VSLOW_VG slow_vg 0 {{0.364*vdd}}
XW_IN in 0 cparasitic c=40f
XFAST in fout vmid vbn vbp vdd 0 fast_shaper
XDISC fout vth vmid disc vbn vbp vdd 0 discriminator
XDOWN disc trig vddd vdd 0 level_down
XW_FOUT fout 0 cparasitic c=20f
XW_TRIG trig 0 cparasitic c=20f
CTRIG trig 0 5f

{control(f"{stop:.6e}", ["step", "trig"], wave)}
"""


def agreement_starts():
    return [FIRST_STEP + number * PERIOD for number in range(len(AGREEMENT_ELECTRONS))]


def agreement_deck(header, netlist, wave="agreement_waves.txt"):
    starts = agreement_starts()
    stop = starts[-1] + PERIOD
    return f"""* Squill model agreement: held peak against charge, slow shaper, stretcher and buffer
{includes(header, netlist, SHAPER_HIERARCHY, logic=True)}
.include {ROOT / 'benches' / 'common' / 'preamplifier.sp'}

VDD vdd 0 {{vdd}}
VDDD vddd 0 {{vddd}}
XBIAS vdd 0 vbn vbp vmid vls vth bias

VSTEP step 0 {staircase(starts, AGREEMENT_ELECTRONS)}
XSLOW in st_in vmid vls {TRIM_PINS} vbn vbp vdd 0 slow_shaper

* logic phases, 1 ns edges
{phase_sources(starts, [READ_TIME] * len(starts))}

{STRETCHER_LINKS}

{control(f"{stop:.6e}", ["step", "st_in", "out", "valid_logic", "rd_logic"], wave)}
"""
