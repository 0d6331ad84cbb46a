#!/usr/bin/env python3
# DAC noise: total against its parts

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sadrctrim import noise_parts, rss  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = None
    for bit in (1, 0):
        path = folder / f"dacnoise_parts_{bit}"
        if not path.is_file():
            raise SystemExit(f"dacnoise: {path} missing")
        total, parts = noise_parts(path.read_text(), str(path))
        summed = rss(parts.values())
        print(f"dacnoise: bit={bit} static total {total * 1e6:.2f} uV, root-sum-square of {len(parts)} parts {summed * 1e6:.2f} uV")
        if worst is None or total > worst[0]:
            worst = (total, summed, parts, bit)

    # largest parts of the worse state, by device
    total, summed, parts, bit = worst
    devices = {}
    for key, value in parts.items():
        device = key.rsplit(".", 1)[0]
        devices[device] = devices.get(device, 0.0) + value * value
    print(f"dacnoise: largest devices at bit={bit}, uV rms of their terms in the band:")
    for device, power in sorted(devices.items(), key=lambda item: -item[1])[:10]:
        print(f"dacnoise:   {device} {power ** 0.5 * 1e6:.1f}")
    print(f"parts_rss_uv = {summed * 1e6:.4g}")
    print(f"parts_over_total = {summed / total:.4f}")


if __name__ == "__main__":
    main()
