import math
import re
import os
import sys
from pathlib import Path

import measure

text = (Path(os.environ["SIGNOFF_DIR"]) / "noise_contributors.txt").read_text()
total, referred = measure.noise_referred(text)

# The estimate means nothing if the kit's poly resistors are silent. The extracted netlist
# names its devices by number, so integrator1's rppd units are found by their model's
# noise entries (nr1), which both views share, rather than by the schematic's Rin names.
resistors = set(re.findall(r"^inoise_total_n\.(xint1\.[^.\s]+)\.nr1\s*=", text, re.MULTILINE))
poly = math.sqrt(sum(referred.get(name, 0.0)**2 for name in resistors))
print(f"noise of integrator1's {len(resistors)} poly resistors: {poly * 1e6:.2f} uVrms")
if poly < 0.5 * math.sqrt(4 * 1.380649e-23 * 300 * 100e3 * 400e3):
    sys.exit("integrator1's poly resistors make less than half the thermal noise of Rin alone, so rppd noise is missing")

for device, volts, share in measure.noise_contributors(text):
    print(f"noise contributor {device}: {volts * 1e6:.2f} uVrms, {share * 100:.1f} % of the power")
