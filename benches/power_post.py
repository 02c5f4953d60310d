#!/usr/bin/env python3
"""The power figure counts only with the input bias settled."""
import common

if __name__ == "__main__":
    common.run(common.check_gates)
