* pintail-mic sampler clock-to-output, 10 fF load, one corner
* flow/run.sh writes corner.spice (.lib, .temp, supply) and sampler.spice into the run folder

.include corner.spice
.include sampler.spice

vsupply vdd 0 {supply}
vground vss 0 0

* Two copies, with 100 ps and 1 ns ramps behind 500 ohm. d rises at 15 ns and falls at 35 ns,
* and the clock rises every 20 ns, so q rises at the second edge and falls at the third.
.param sharp=100p slow=1n

vclk_sharp clk_sharp_source 0 pwl(0 0 5n 0 {5n+sharp} {supply} 15n {supply} {15n+sharp} 0
+ 25n 0 {25n+sharp} {supply} 35n {supply} {35n+sharp} 0 45n 0 {45n+sharp} {supply})
vd_sharp d_sharp_source 0 pwl(0 0 15n 0 {15n+sharp} {supply} 35n {supply} {35n+sharp} 0)
rclk_sharp clk_sharp_source clk_sharp 500
rd_sharp d_sharp_source d_sharp 500
xsharp vdd d_sharp clk_sharp q_sharp vss sampler
cload_sharp q_sharp 0 10f

vclk_slow clk_slow_source 0 pwl(0 0 5n 0 {5n+slow} {supply} 15n {supply} {15n+slow} 0
+ 25n 0 {25n+slow} {supply} 35n {supply} {35n+slow} 0 45n 0 {45n+slow} {supply})
vd_slow d_slow_source 0 pwl(0 0 15n 0 {15n+slow} {supply} 35n {supply} {35n+slow} 0)
rclk_slow clk_slow_source clk_slow 500
rd_slow d_slow_source d_slow 500
xslow vdd d_slow clk_slow q_slow vss sampler
cload_slow q_slow 0 10f

.control
set num_threads=1
tran 1p 50n 0 2p
let half = v(vdd)[0] / 2
meas tran sharp_rise_s trig v(clk_sharp) val=half rise=2 targ v(q_sharp) val=half rise=1 td=20n
meas tran sharp_fall_s trig v(clk_sharp) val=half rise=3 targ v(q_sharp) val=half fall=1 td=40n
meas tran slow_rise_s trig v(clk_slow) val=half rise=2 targ v(q_slow) val=half rise=1 td=20n
meas tran slow_fall_s trig v(clk_slow) val=half rise=3 targ v(q_slow) val=half fall=1 td=40n
print sharp_rise_s sharp_fall_s slow_rise_s slow_fall_s
quit
.endc

.end
