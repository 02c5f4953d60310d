#!/usr/bin/env python3
"""Rings running after the supply ramp and reset, and the extension cleared by reset."""
import common

RELEASE = 3e-6

# A ring counts as running in its wanted mode at zero input between half and one and a half
# times the 6 MHz design rest frequency; a miswired ring can oscillate in a slow spurious mode.
WANTED_HZ = (3e6, 9e6)


def main():
    common.check_gates()
    supply = [common.printed(f"ext{edge}_{ring}_in_reset") for edge in "rf" for ring in "pn"]
    vectors = common.waveforms("startup.raw")
    vdd = float(vectors["v(vdd)"][-1])
    cleared = all(level < 0.1 * vdd for level in supply)
    rings = common.ring_frequencies(vectors, RELEASE + 0.5e-6, RELEASE + 2e-6)
    for ring, value in zip("pn", rings):
        print(f"ring_{ring}_mhz = {value / 1e6:.4f}")
    print(f"extension_cleared = {int(cleared)}")
    print(f"rings_running = {sum(WANTED_HZ[0] <= value <= WANTED_HZ[1] for value in rings) if cleared else 0}")


if __name__ == "__main__":
    common.run(main)
