"""Trim search of the slow shaper at 27 C and 3.3 V, then its peaking time at the corner."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from peaking_time import nearest_code, peaking_time_from_file  # noqa: E402

TARGET = 0.5e-6
SEARCH_TEMP = 27
SEARCH_VDD = 3.3
ELECTRONS = 5000
VOLTS_PER_ELECTRON = 6.41e-6
HIERARCHY = ["shaper_cr", "shaper_pole", "shaper_mfb", "slow_shaper"]

DECK = """* Slow shaper peaking time, trim code {code}
.include {header}
.include {netlist}
{hierarchy}

* Supplies, bias and references
VDD vdd 0 {{vdd}}
XBIAS vdd 0 vbn vbp vmid vls vth bias

* Preamplifier step with its 1 ms decay and source resistance
* The shaper starts from its operating point, so the step needs no settling span before it.
VSTEP step 0 pwl(0 0 0.3u 0 0.32u {amplitude})
CDECAY step pre 1u
RDECAY pre 0 1k noisy=0
RSOURCE pre in 500 noisy=0

* Shaper with trim pins tied to the rails, loaded by the stretcher input stand-in
XDUT in shout vmid vls {trim} vbn vbp vdd 0 slow_shaper
XLOAD shout 0 cparasitic c=100f

.control
{conditions}
save v(pre) v(shout)
tran 2n 2.3u 0 2n
wrdata {wave} v(pre) v(shout)
.endc
.end
"""


def trim_pins(code):
    """Rail nodes for T0 T1 T2 and T0B T1B T2B."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    true = ["vdd" if bit else "0" for bit in bits]
    complement = ["0" if bit else "vdd" for bit in bits]
    return " ".join(true + complement)


def run(directory, header, netlist, code, name, search):
    """Simulate one code and return its peaking time in seconds."""
    root = Path.cwd()
    hierarchy = "\n".join(f".include {root / 'circuit' / (cell + '.spice')}" for cell in HIERARCHY)
    # A reset restores the header's temperature, so the search sets it after the reset
    conditions = (f"alterparam vdd={SEARCH_VDD}\nreset\noption temp={SEARCH_TEMP}" if search else "")
    wave = directory / f"{name}.txt"
    deck = directory / f"{name}.sp"
    deck.write_text(DECK.format(code=code, header=header, netlist=netlist, hierarchy=hierarchy,
                                amplitude=ELECTRONS * VOLTS_PER_ELECTRON, trim=trim_pins(code),
                                conditions=conditions, wave=wave.name))
    if wave.exists():
        wave.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck.name}, see {name}.log")
    return peaking_time_from_file(wave)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # Search at 27 C and 3.3 V on the corner's process
    search = {}
    for code in range(8):
        search[code] = run(directory, header, netlist, code, f"search_code{code}", search=True)
        print(f"search code {code}: {search[code] * 1e6:.4f} us at {SEARCH_TEMP} C, {SEARCH_VDD} V")
    chosen = nearest_code(search, TARGET)

    # Chosen code at the corner's own temperature and supply
    final = run(directory, header, netlist, chosen, "corner", search=False)
    print(f"peaking_time_us = {final * 1e6:.5f}")
    print(f"trim_code = {chosen}")
    print(f"peaking_time_code0_us = {search[0] * 1e6:.5f}")
    print(f"peaking_time_code7_us = {search[7] * 1e6:.5f}")


if __name__ == "__main__":
    main()
