import math
import os
import sys
from pathlib import Path

import measure

text = (Path(os.environ["SIGNOFF_DIR"]) / "noise_contributors.txt").read_text()
total, referred = measure.noise_referred(text)

# the estimate means nothing if the kit's poly resistors are silent
rin = math.sqrt(sum(volts**2 for name, volts in referred.items() if name.startswith(("xint1.xrinp", "xint1.xrinn"))))
print(f"noise of the input resistors: {rin * 1e6:.2f} uVrms")
if rin < 0.5 * math.sqrt(4 * 1.380649e-23 * 300 * 100e3 * 400e3):
    sys.exit("the input resistors make less than half their thermal noise, so rppd noise is missing")

for device, volts, share in measure.noise_contributors(text):
    print(f"noise contributor {device}: {volts * 1e6:.2f} uVrms, {share * 100:.1f} % of the power")
