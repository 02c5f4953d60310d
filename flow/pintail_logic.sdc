# pintail_logic constraints; flow/run.sh fills in the @...@ fields from flow/sampler_timing.sp

# clocks
# Within a master half period, rising clk_ss edges are two delay-line stages apart. 20 ns is the
# shortest such period over the delay-line codes in use, against 40.69 ns nominal.
create_clock -name clk_ss -period 20 [get_ports clk_ss]
create_clock -name mclk -period 325.52 [get_ports mclk]

# Designed crossings, left untimed between the two clocks:
#   mclk_seen samples mclk for the frame marker. clk_ss is made from mclk through the delay
#   line, so the edge that samples it comes a buffer delay after each mclk edge.
#   late leaves the falling mclk edge through two clk_ss flops (late_meta, late_ss).
#   snapshot holds for a whole 64-period window, and the shifter loads it on mclk only after
#   snapshot_toggle has passed three mclk flops.
#   dout and dout_strobe, bounded below.
set_clock_groups -asynchronous -group clk_ss -group mclk

# rst_n clears both reset synchronisers at once, and each clock releases its own two flops.
# d8 is a delay-line tap that the late flop compares with falling mclk. Which side of the edge
# it lands on is the measurement itself. Both get a zero input delay only so that their false
# paths start from a clock.
set_input_delay 0 -clock clk_ss [get_ports rst_n]
set_input_delay 0 -clock mclk -add_delay [get_ports rst_n]
set_input_delay 0 -clock mclk [get_ports d8]
set_false_path -from [get_ports {rst_n d8}]

# sampler words
# The samplers take clk_ss ahead of this block's tree, so their clock-to-output (10 fF load)
# counts from the clock root: fastest at ff, 1.98 V, 85 C and slowest at ss, 1.5 V, -20 C.
set words [get_ports {word_p[*] word_n[*]}]
set_input_delay -clock clk_ss -min @SAMPLER_FASTEST_NS@ $words
set_input_delay -clock clk_ss -max @SAMPLER_SLOWEST_NS@ $words

# test pin and outputs
# The reader takes dout, dout_strobe and test_sdo at the next rising mclk. Its pads, wiring and
# setup get 100 ns of the 325.52 ns period, and its hold counts from that same edge. test_en comes
# from the same reader with the same budget.
set outputs [get_ports {dout[*] dout_strobe test_sdo}]
set_output_delay -clock mclk -max 100 $outputs
set_output_delay -clock mclk -min 0 $outputs
set_input_delay -clock mclk -max 100 [get_ports test_en]
set_input_delay -clock mclk -min 0 [get_ports test_en]

# dout and dout_strobe change at the second clk_ss edge after a rising mclk, which comes within
# the first half of the master period, and are read at the next rising mclk. The clock groups
# leave that path untimed, so it is bounded at half the master period, the reader's 100 ns included.
set_max_delay [expr {325.52 / 2}] -from [get_clocks clk_ss] -to [get_ports {dout[*] dout_strobe}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
