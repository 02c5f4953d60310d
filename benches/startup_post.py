#!/usr/bin/env python3
"""Rings running after the supply ramp and reset, and the extension cleared by reset."""
import common
from scripts import ring_symmetry

RELEASE = 3e-6
WINDOW = (RELEASE + 0.5e-6, RELEASE + 2e-6)

# A ring counts as running in its wanted mode at zero input between half and one and a half
# times the 6 MHz design rest frequency; a miswired ring can oscillate in a slow spurious mode.
WANTED_HZ = (3e6, 9e6)

# A stage whose p and n sides do not switch alike makes the sixteen steps uneven, and such a ring
# can still land inside the frequency band at some corner, so the steps must be even as well.
# Measured 1.013 to 1.029 clean (tt, slow, fast), 1.79 (fast) and 3.89 (tt) with the feed-forward nfet miswired
STEP_SPREAD_MAX = 1.35


def main():
    common.check_gates()
    supply = [common.printed(f"ext{edge}_{ring}_in_reset") for edge in "rf" for ring in "pn"]
    vectors = common.waveforms("startup.raw")
    vdd = float(vectors["v(vdd)"][-1])
    cleared = all(level < 0.1 * vdd for level in supply)
    rings = common.ring_frequencies(vectors, *WINDOW)

    running = 0
    for ring, frequency in zip("pn", rings):
        print(f"ring_{ring}_mhz = {frequency / 1e6:.4f}")

        # a ring with less than one whole cycle in the window has stopped and has no steps to judge
        if frequency == 0:
            print(f"ring {ring} stopped, no step spread")
            continue
        spacings = ring_symmetry.step_spacings(vectors["time"], common.ring_pairs(vectors, ring), *WINDOW)
        spread = ring_symmetry.step_spread(spacings)
        print(f"ring_{ring}_step_spread = {spread:.4f}")
        running += WANTED_HZ[0] <= frequency <= WANTED_HZ[1] and spread <= STEP_SPREAD_MAX

    print(f"extension_cleared = {int(cleared)}")
    print(f"rings_running = {running if cleared else 0}")


if __name__ == "__main__":
    common.run(main)
