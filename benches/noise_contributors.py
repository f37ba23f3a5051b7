import os
from pathlib import Path

import measure

text = (Path(os.environ["SIGNOFF_DIR"]) / "noise_contributors.txt").read_text()
for device, volts in measure.noise_contributors(text):
    print(f"noise contributor {device}: {volts * 1e6:.2f} uVrms")
