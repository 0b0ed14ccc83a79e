Khasm datasheet
===============

Khasm is a high-side current-sense front end for the supply of a transmit
power amplifier, delivered as a hard macro on the sky130A PDK. It senses 0 to
100 mA on an external 0.25 ohm shunt and hands the power-control ADC a
ground-referenced voltage of 24 times the shunt drop, 0.6 V at full scale.
With RANGE high it senses 0 to 400 mA on the same shunt at 6 times the drop.
The specified range runs from 5% to 100% of full scale. Offset and gain are
trimmed in production through a small register, and the trim procedure is
delivered with the macro.

One NMOS-input loop holds the Rg node X at the load side of the shunt, so the
shunt drop appears across Rg (500 ohm). That current flows through a
low-threshold PMOS pass device and an output cascode into Rout, 24 Rg at the
nominal gain code. A standing current I0 of 10 uA, sourced into X and sunk
again at the pass device's drain, keeps the loop fast at low load. The offset
is corrected at the input by a current DAC at X, and the gain by the tap of
Rout that feeds the output buffer, so a gain code never moves the corrected
offset. A two-stage Miller buffer drives the ADC's 2 pF sampling capacitor.

::

    VRAIL --+-- Rsh 0.25 --+-- PA load 0..100 mA
            |SP            |SN
            Rg 500         |
            |              |
   OFS ---> X---(-) OTA (+)+
   DAC, I0  |        |G
            +--- S pass D --- cascode ---OUTR--- Rout taps T0..T31 --- tap tree --TAP-- buffer --- OUT
                        |        |VC                                      ^
                     I0 sink   replica from SP                          GAIN
   CLK RST_N WE WDATA[10:0] RANGE --> trim register --> OFS[4:0], GAIN[4:0], range switches

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 1.71 to 1.89 V
   * - VSS
     - ground
     -
   * - SP
     - analog input
     - rail side of the shunt, by a Kelvin trace of its own
   * - SN
     - analog input
     - load side of the shunt, by a Kelvin trace of its own
   * - OUT
     - analog output
     - 24 times V(SP) - V(SN) at the reset codes, into 2 pF
   * - CLK
     - logic input
     - register clock, 50 MHz at most; it may stop once the codes are written
   * - RST_N
     - logic input
     - asynchronous reset of the register, active low
   * - WE
     - logic input
     - write enable, sampled on the rising edge of CLK
   * - WDATA[10:0]
     - logic input
     - code pair loaded when WE is high, into the pair that WDATA[10] picks
   * - RANGE
     - logic input
     - low for the 100 mA range, high for the 400 mA range. It picks the
       code pair that drives the channel and switches the range with no clock.

Logic inputs are CMOS levels of the VDD domain.

Trim register
-------------

.. list-table::
   :header-rows: 1

   * - field
     - bits
     - reset
     - function
   * - OFS
     - WDATA[4:0]
     - 0
     - offset code, sign and magnitude. Bit 4 set makes the DAC source
       current into X (a positive input-referred correction) and bit 4 clear
       makes it sink. Bits 3 to 0 give the magnitude in steps of 0.5 mV, up
       to 7.5 mV.
   * - GAIN
     - WDATA[9:5]
     - 16
     - gain code. Code 16 gives 24.00 V/V and each step adds 1/384 of that,
       from 23.00 V/V at code 0 to 24.94 V/V at code 31 in the 100 mA
       range, and a quarter of those gains in the 400 mA range.
   * - pair
     - WDATA[10]
     -
     - the pair that a write loads, 0 for the 100 mA range and 1 for the
       400 mA range.

Both fields of the picked pair load together on a rising edge of CLK with WE
high, and keep their value while WE is low. RST_N low returns both pairs to
their reset values at once. RST_N may be released at any time while WE is
low.

.. list-table::
   :header-rows: 1

   * - timing, at the macro's pins
     - value
   * - CLK period
     - 20 ns min
   * - WE, WDATA and RST_N release valid before the rising CLK edge
     - 10 ns min
   * - WE, WDATA and RST_N release held after the rising CLK edge
     - 0 ns min
   * - OFS and GAIN valid after the rising CLK edge
     - 10 ns max
   * - OUT within 1% FS of its new value after the writing edge, for a
       change of the gain code or of offset source bits
     - 58 ns max

A write that switches offset sink bits (OFS[4] clear) while load current
flows takes longer, because the sink units' shared gate line recovers
slowly. The function bench's write of OFS 5 and GAIN 12 into the 400 mA
range's pair settles in up to 204 ns (slow_hot), and other codes can take
longer, so OUT must be read only after it has settled. Both times come from
the ``function`` bench at the five corners.

The register is the stock flow's routed netlist on sky130_fd_sc_hd. It meets
these budgets at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
corners of the cells with a 5% derate, with setup slack of 0.588 ns and
hold slack of 0.205 ns at worst (``flow`` bench).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - VDD
     - 1.71 to 1.89 V
   * - sensed rail
     - 1.1 to 1.5 V
   * - junction temperature
     - -40 to 85 C
   * - load current
     - 0 to 100 mA on 0.25 ohm
   * - output load
     - 2 pF

Electrical characteristics
--------------------------

Every figure below comes from one ``signoff run signoff/khasm.toml``. The
drawn core (khasm_ota, khasm_pass, khasm_rarray and khasm_range) is simulated from its
extracted layout, capacitance only, and the other blocks from their
schematics with estimated wire loads, at the five corners of the
specification. Trim figures cover 30 mismatch samples at each corner, trimmed
at 27 C, 1.8 V and a rail of 1.3 V, and read at the corner's own conditions.
The minimum and maximum are taken over corners and samples, and the typical
value is the median at tt (1.8 V, 27 C, rail 1.3 V). The table is written by
``make datasheet`` from that run.

.. include:: electrical.rst

The same run holds the channel to further limits of its design: the
bandwidth of a trimmed part left with a small negative offset, the margins
of the sense and bias loops and of the buffer near 0 V, the headroom of the
pass device, its cascode and the I0 sink, and the register's own checks.
Power-up and overload figures are recorded without a limit.

.. include:: design_rows.rst

Three of these rows are not met: gate_headroom_low, gate_headroom_high and
ota_gain. The OTA holds 70 dB of gain over an output span that ends 0.003 V
above the full-scale pass gate at slow_cold and 0.105 V below the 5% pass
gate at fast_hot, where its gain is 59.7 dB. The rows of the specification
that these margins protect, the trimmed offset and gain error and the loop
gain at 5% of full scale, are met at every corner. The three rows stay on
the project's pending list, with five recorded attempts.

The trimmed DC transfer of the Python model of the channel agrees with the
transistors within the figure given above at tt (``model`` bench, model
against the extracted core).

Trim
----

Production trim runs at 27 C, 1.8 V and a rail of 1.3 V, once for each part.
The procedure is ``khasm.trim.trim(instrument)``. It needs an instrument
object whose one method, ``read(load_pct, ofs_code, gain_code)``, writes the
code pair into the register (CLK, WE, WDATA), sets the load current in
percent of 100 mA and returns OUT in volts. The same procedure runs on the
model, on ngspice and on a tester::

    from khasm import trim

    class Tester:
        def read(self, load_pct, ofs_code, gain_code):
            write_register(wdata=(gain_code << 5) | ofs_code)
            set_load_current(load_pct * 1e-3)
            return measure_out()

    result = trim.trim(Tester())
    write_register(wdata=(result.gain_code << 5) | result.ofs_code)

It reads OUT at 10% and 80% of full scale at the reset codes. A 10% reading
under 30 mV shows a channel clipped by a negative offset, and both points are
then read again at an offset code of +8, and once more at +15 if the channel
still clips. The intercept at zero current gives
the offset code, which is refined once by a secant step on the measured DAC
step. The slope at the final offset code then gives the gain code. A trim
takes from two to ten readings.

The procedure stops with ``trim.TrimError``, and leaves the reset codes, on a
reading that is missing, not a number or outside 0 to 0.8 V, on a slope
outside 24 V/V plus or minus 6% (a shunt wired backwards gives a negative
one), on a 10% reading at or under 30 mV after the re-read, and on a code out
of range. The part is then rejected. The codes are not stored in the macro,
so the system must write them after every power-up.

Over 10,000 model samples at each corner, with the mismatch spreads of the
block benches, every part trims and meets 1.5 mV of offset and 1.0% of gain
error, with 0.41 mV and 0.39% at worst (``make trim_yield``, model,
doc/trim_yield.rst).

Power-up and sequencing
-----------------------

VDD must come up before or with the sensed rail. The offset DAC's PMOS
sources sit in a well tied to VDD with their drains at X, so with the rail up
and VDD absent that junction conducts from the rail through Rg. With VDD held
at 0 V the macro draws 0.741 mA from the rail at tt and 1.11 mA at
fast_hot. With VDD left open but for 1 Mohm of other load, the rail lifts
VDD to at least 0.653 V at tt and 0.925 V at fast_hot within 10 us of the
rail reaching its level, and VDD can rise further (``sequence`` bench).

RST_N should be held low until VDD is within its range, and the codes written
after it is released. OUT is not valid while VDD ramps. With the supply and
the rail ramped together over 10 us, OUT peaks at 1.22 V at most
(slow_cold) during the ramp, while no load current flows. For a 10 us ramp,
with the load applied as it ends, OUT is within 1% of full scale of its
value at the reset codes 1.15 us after VDD reaches 1.71 V at the latest
(fast_cold), and the ADC should ignore OUT for that time (``function``
bench). A faster ramp or a return after a brief loss of VDD takes longer.
After a 1 us ramp at 50 mA, OUT is valid up to 2.45 us after VDD reaches
1.71 V (slow_hot, ``signoff sim signoff/khasm.toml function --at
t_ramp=1e-6 --at load_pct=50``), and after VDD, the rail and the load
return in 1 us from 20 us at 0 V, up to 2.18 us (slow_hot, ``dropout``
bench).

Overload
--------

Above full scale OUT follows 24 times the shunt voltage until the buffer's
input range ends. For a 10 us overload from 50% of full scale, OUT peaks at
0.95 V at 150 mA and 1.27 V at 250 mA at worst. It returns within 1% of full
scale of its 50% value 185 ns after the overload ends at worst (``overload``
bench).

Curves
------

.. figure:: response.png

   Small-signal response from the shunt voltage to OUT at 5% and 100% of full
   scale at the five corners (``ac`` bench, extracted core).

.. figure:: step.png

   OUT for a load step from 10 to 90 mA with 10 ns edges at the five corners
   (``step`` bench, extracted core). OUT overshoots by 4.4% to 6.4% of full
   scale and settles to 1% within 76 ns.

.. figure:: trim.png

   Offset and gain error before and after trim, 30 mismatch samples at each
   corner (``trim`` bench, extracted core). The red lines are the limits
   after trim.

.. figure:: trim_yield.png

   Offset and gain error after trim over 10,000 model samples a corner
   (``make trim_yield``, model).

.. figure:: linearity.png

   Deviation of the trimmed DC transfer from a straight line, 0 to 110% of
   full scale at the five corners (``make trim_yield``, model).

.. figure:: core_layout.png

   The drawn core: khasm_ota, khasm_pass, khasm_rarray and khasm_range, from left to right
   (``make layout_plot``).

Integration
-----------

SP and SN must reach the shunt's pads by Kelvin traces of their own, joined
to the shunt at its terminals and carrying no load current. The benches
model each trace as 0.1 ohm. Rg's current (50 uA at full scale) flows in the
SP trace, so 0.1 ohm there adds 5 uV, 0.02% of full scale. Any resistance in
series with the shunt between the two Kelvin points reads as shunt, so the
shunt's tolerance and temperature coefficient add directly to the gain error
and must be budgeted at system level. The sensed rail's own source must stay
within 1.1 to 1.5 V at the SP pin.

OUT is meant for an ADC whose sampling capacitor is 2 pF or less, with the
buffer's loop checked at that load. A longer route or an added filter should
keep the total capacitance on OUT under 2 pF, or be isolated by a series
resistor of a few hundred ohms at the ADC's input.

The macro needs no external reference. The bias starts by itself on supply
ramps from 1 us to 1 ms and after a loss of supply, at the five corners and
at ff, 85 C, 1.71 V with resistors and capacitors low (``startup`` bench).

The 400 mA range
----------------

RANGE high opens the switch that shorts three of Rg's four units and moves
the loop's inverting input to the far end of Rg, so Rg is 2 kohm and the gain
is 6.00 V/V at GAIN 16. Both switches sit inside the loop, so their
resistance adds no error. The offset DAC's step stays 0.5 mV at the input,
and each range is trimmed at its own 10% and 80% points into its own pair.

RANGE must rise before the PA current exceeds 100 mA and fall only after it
has dropped below 100 mA, because the other order overloads the 100 mA range
while the two overlap.

The rows of the 400 mA range below come from the same run as the electrical
characteristics, with RANGE high and the limits taken in that range's own
full scale.

.. include:: range_rows.rst

The range-change time holds for the codes that the bench writes, OFS 19 in
the 100 mA range's pair and OFS 5 in the 400 mA range's pair. Other codes,
the reset codes among them, can take longer, so OUT must be read only after
it has settled.
