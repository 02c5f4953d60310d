pintail-mic datasheet
=====================

pintail-mic is one channel of an open-loop VCO-based audio ADC for the readout chip of a digital
MEMS microphone, in SKY130 with 1.8 V devices. The MEMS drives a pseudo-differential PMOS
transconductor, and each half feeds its current into an eight-stage differential ring oscillator
that rests near 5.3 MHz. The input moves the two ring frequencies in opposite directions. Each
ring's phase is read on every edge of a 24.576 MHz sampling clock, which a current-starved delay
line and an XOR tree make from the 3.072 MHz master clock. The logic counts ring steps per edge,
subtracts the two rings and decimates the difference with a second-order CIC by 8, so one 16-bit
word comes out per master period.

Block diagram
-------------

::

   MEMS p ─ inp ─► gm_half ─ top_p ─► ring p ─► level shifters ─► Gray encoder ─► samplers ─┐
   MEMS n ─ inn ─► gm_half ─ top_n ─► ring n ─► level shifters ─► Gray encoder ─► samplers ─┤
   ibias, rst_n ─► cm_bias (vcm, high-ohmic gate bias)                                      │
   mclk ─► delay line (dl_code) ─► XOR tree ─► clk_ss ─► samplers and logic ◄───────────────┘
                    └─ tap d8 ─► late flag          logic: decode, n - p, CIC2 by 8, test frame

The transconductor halves, their bias and both rings form the drawn core (``layout/core.tcl``).
The rest is schematic, and the logic is synthesised from ``rtl/``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.5 to 1.98 V, one supply for the analog blocks and the logic
   * - inp, inn
     - input
     - MEMS halves, AC coupled and held at vcm by the high-ohmic bias; about 0.6 pF each (from the
       divider below)
   * - ibias
     - input
     - 2 uA reference current
   * - mclk
     - input
     - 3.072 MHz master clock, 50% duty
   * - rst_n
     - input
     - asynchronous reset, active low; clears the logic and the extension flip-flops, and while it
       is low the input bias settles through its switches. After power-up it must stay low for at
       least 2.5 us once the supply and ibias are up. Released earlier, the gates start off vcm and
       return to it only through the high-ohmic bias.
   * - dl_code[4:0]
     - input
     - delay-line current code, chosen in test mode
   * - test_en
     - input
     - puts the test frame on test_sdo
   * - dout[15:0]
     - output
     - CIC output in two's complement, updated after the second sampling edge of each master
       period and read on the next rising mclk
   * - dout_strobe
     - output
     - rises with each dout update and stays high through the next rising mclk; low in reset
       and from the first sampling edge of each master period to the update
   * - test_sdo
     - output
     - serial test frame, one bit per rising mclk

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.5
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Master clock
     -
     - 3.072
     -
     - MHz
   * - Full scale at the pins
     -
     - 250
     -
     - mV peak differential
   * - MEMS capacitance per half
     -
     - 1
     -
     - pF

A 1 pF MEMS and about 0.6 pF of pin capacitance divide the MEMS signal by 1.61 / 1.58 / 1.67 (tt /
slow / fast, from the pin levels of the channel bench on the extracted core in the local
``.ci/run`` of 5cbde7f), and full scale is stated at the pins. The channel, curve and mismatch
benches still scale their MEMS sources by 1.54, the divider that an earlier curve run measured on
the core's schematic (design notes), so the channel's full-scale steps reach only 238.4 / 244.3 /
231.1 mV peak differential at the pins in that run. One LSB is one ring-phase step (1/16 of a ring
cycle) per sampling edge. A DC input at full scale gives about 127 output codes at the typical
corner (the run of the table below).

Performance
-----------

Every figure below comes from the local ``.ci/run`` of revision 1a11166 on 2026-12-21, whose
``signoff run signoff/pintail.toml`` met every row of the specification. The drawn core enters
every simulation as Magic extracts it from its layout (C only, parallel fingers merged). The
other analog blocks are schematics with estimated wire loads, the kit's standard cells are
extracted from the kit's layouts, and the logic is RTL. Corners: tt is typical, 1.8 V, 27 C;
slow is ss, 1.5 V, -20 C; fast is ff, 1.98 V, 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt / slow / fast
     - Source
   * - Peak A-weighted SNDR, 1 kHz tone, 20 Hz to 20 kHz
     - at least 66 dB (72 dB stretch)
     - 76.20 / 74.39 / 75.60 dB, at -10 dBFS
     - model, with each corner's parameters from the extracted core
   * - SNDR at -6 dBFS
     -
     - 71.76 / 68.24 / 71.60 dB
     - model
   * - HD3 at -6 dBFS, untrimmed
     - at most -60 dBc (-70 dBc stretch)
     - -73.01 / -70.04 / -73.33 dBc
     - extracted core and level shifters, transfer curve at 13 DC points
   * - A-weighted input noise, transconductor and degeneration
     - at most 12 uVrms
     - 2.660 / 2.386 / 2.883 uV
     - extracted core, .noise estimate
   * - A-weighted noise at the pins, all sources
     -
     - 5.329 / 5.457 / 6.949 uV
     - extracted core; the rings' share (4.6 / 4.9 / 4.5 uV) is an estimate from .noise at their DC
       operating point, the bias's from 4 k T Re(Z) of the gate nodes
   * - Decoded counts against the transistor rings
     - within 1 LSB
     - 1.000 / 1.000 / 1.000 LSB, no cycle lost
     - whole channel on transistors, 100 master periods, steps of 92 to 98% of full scale at the
       pins (``signoff/pending``)
   * - dout against a CIC2 of the rings' own counts
     - at most 16 codes
     - 7 / 8 / 4 codes
     - whole channel on transistors
   * - Model against transistors, means over 16 outputs on the ramp
     - at most 0.5% of full scale
     - 0.196 / 0.328 / 0.096%
     - whole channel on transistors and the model on its pin voltage
   * - Power of the analog blocks, samplers and clock generator
     - at most 300 uW
     - 226.13 uW (tt, code 16)
     - schematic blocks with the extracted core
   * - Kvco spread over 40 mismatch samples (slow)
     - sigma/mean at most 3%
     - 0.17%, every ring started and every curve monotonic
     - extracted core, fixed seeds
   * - Start-up after a supply ramp
     - both rings
     - 2 / 2 / 2
     - extracted core with the readout
   * - Clock generator with the code chosen at 1.8 V, 27 C, at 1.5 and 1.98 V, -20 and 85 C
     - eight edges every period, pulses of at least 5 ns
     - no period in error, pulses of at least 15.53 / 15.65 / 15.50 ns
     - schematic clock generator
   * - Logic bench and reset test
     - no failure, no unknown output
     - 0 of 59 cases failed, 0 unknown bits
     - RTL in Icarus
   * - Routed logic: setup slack, hold slack, routing violations
     - at least 0 ns, 0 ns, 0
     - 8.03 ns, 0.152 ns, 0 (5.69 ns, 0.191 ns, 0 with the dout_strobe change below)
     - stock OpenROAD flow, slow and fast libraries, 5% derate

After that run, dout_strobe was made to stay high through the rising mclk at which dout is read.
The logic bench passed again and the flow was rerun on that revision (``signoff sim``), as the
table notes.

The rest frequency of both rings is 5.35 / 4.22 / 5.60 MHz, and full scale moves dout by 127 /
114 / 130 codes. The level shifters report each ring crossing 6.5 to 15.0 / 10.6 to 34.3 / 2.3
to 15.9 ns late, which the model carries as a readout delay.

Open items
   ``signoff/pending`` lists what is not met. Of the planted faults, the halved degeneration
   resistor is not caught by the SNDR row: the peak SNDR moves by less than 1.1 dB, because the
   noise falls as the distortion rises.

Test mode
---------

The delay line's current code ``dl_code`` sets the spacing of the sampling edges and must be
chosen for each part. The logic samples the delay line's last tap d8 on every falling mclk edge
(late when d8 is still low) and counts the rising clk_ss edges in every master period. With
test_en high, a frame of 64 bits leaves test_sdo once every 64 master periods, one bit per rising
mclk, MSB first:

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
   * - 63 to 60
     - marker 1010
   * - 59
     - late flag, sticky over the window
   * - 58
     - edge flag: some master period of the window had other than eight rising clk_ss edges
   * - 57, 56
     - 0
   * - 55 to 40
     - ring p steps over the window
   * - 39 to 24
     - ring n steps over the window
   * - 23 to 0
     - 0

A frame reports the window of 64 master periods before the one in which it is shifted out.

Code selection
   The tester bisects ``dl_code`` for the slowest code whose frame shows neither flag, then sets
   the code two steps faster and checks one more frame at that code. A part with no passing code
   fails. The code is chosen at 1.8 V and 27 C and kept at every supply and temperature (the
   code_hold bench runs the clock generator at the extremes with the code chosen at 1.8 V, 27 C).

Kvco
   With a DC input at two levels (for example 0 and +125 mV at the pins), the difference of the
   two rings' step sums over a window, divided by the window (64 master periods, 20.83 us) and by
   16 steps a cycle, gives the differential frequency, and its change over the input step gives
   Kvco.

Plots
-----

Every plot is made by ``scripts/datasheet_plots.py`` (``make plots``) from the run folder of the
model bench named in its corner, except the layout, which ``scripts/core_png.py`` draws from the
core's GDS (``make layout-png``).

.. image:: transfer_curve.png
.. image:: noise_density.png
.. image:: sndr_sweep.png
.. image:: spectrum_minus6dbfs.png
.. image:: core_layout.png
