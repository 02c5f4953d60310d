# Crossed corners of pintail-mic, run once with signoff sim and kept out of CI. The locked
# corners move process, supply, temperature and the passives together, and these pull them apart.
kind = "models"
kit = "sky130"

[models]
no_liberty = "the crossed corners judge transistor benches by their own printed checks; no cell here has Liberty"

# Process against supply and temperature
[[corner]]
name = "ff_1v5_hot"
process = "ff"
vdd = 1.5
temp = 85

[[corner]]
name = "ss_1v98_cold"
process = "ss"
vdd = 1.98
temp = -20

# Skewed processes at the lowest supply
[[corner]]
name = "sf_1v5_cold"
process = "sf"
vdd = 1.5
temp = -20

[[corner]]
name = "sf_1v5_hot"
process = "sf"
vdd = 1.5
temp = 85

[[corner]]
name = "fs_1v5_cold"
process = "fs"
vdd = 1.5
temp = -20

[[corner]]
name = "fs_1v5_hot"
process = "fs"
vdd = 1.5
temp = 85

# Transistors against resistors and capacitors
[[corner]]
name = "ss_lowrc"
process = "ss"
vdd = 1.5
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ff_highrc"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

# The kit's standard cells as extracted from their layouts (make kitcells), ahead of the kit's
# own netlists in every deck
[spice]
include = ["build/kit/std_cells.spice"]

[library]
cells = ["level_shifter", "gray_encoder", "sampler", "delay_buffer", "idac", "delay_line", "xor_tree"]
schematic = "build/netlist/{cell}.spice"

# the drawn core, extracted and merged, as in signoff/pintail.toml
[[cell]]
name = "core"
layout = "build/layout/core.gds"
schematic = "build/lvs/core.spice"
parasitics = "c"
extracted = "build/extracted/core_merged.spice"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 benches/startup_post.py"

[[bench]]
name = "curve"
deck = "benches/curve.sp"
post = "python3 benches/curve_post.py"

# The code is chosen at 1.8 V, 27 C of the corner's process and held at both supply and both
# temperature extremes, so the corner's own supply and temperature do not enter this bench.
[[bench]]
name = "code_hold"
command = "python3 benches/code_hold.py"
cell = ["idac", "delay_buffer", "delay_line", "xor_tree", "sampler"]
minutes = 60

# The channel bench's code search alone, at the corner's own supply and temperature, with its
# clock figures. The whole channel run after it is left out.
[[bench]]
name = "code_search"
command = """python3 -c "
import sys
sys.path.insert(0, 'benches')
import channel
conditions = channel.corner()
channel.compile_logic(conditions['dir'])
code = channel.search(conditions['dir'], conditions)
tau, pulse, gap = channel.clock_figures(conditions['dir'], code, conditions['vdd'])
print(f'code = {code}')
print(f'tau_ns = {tau * 1e9:.3f}')
print(f'clk_ss_min_pulse_ns = {pulse * 1e9:.3f}')
print(f'clk_ss_max_gap_ns = {gap * 1e9:.3f}')
"
"""
cell = ["idac", "delay_buffer", "delay_line", "xor_tree", "sampler"]
minutes = 60
