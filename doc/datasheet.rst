Khasm datasheet
===============

Khasm turns the supply current of a transmit power amplifier, sensed on a
0.25 ohm high-side shunt, into a ground-referenced voltage for the power-control
ADC. The transfer is 24 V/V of shunt voltage, so 0 to 100 mA gives 0 to 0.6 V,
and the specified range runs from 5% to 100% of full scale. Offset and gain are
trimmed in production through two 5-bit codes. The electrical results over
corners and mismatch are tabulated in the README. Every figure on this page
comes from one ``signoff run signoff/khasm.toml``, in which the drawn core
(khasm_ota, khasm_pass, khasm_rarray) is simulated from its extracted layout
and the other blocks from their schematics.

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
     - input
     - rail side of the shunt, by its own Kelvin trace
   * - SN
     - input
     - load side of the shunt, by its own Kelvin trace
   * - OUT
     - output
     - 24 times V(SP) - V(SN); drives the 2 pF ADC sampling capacitor
   * - OFS4 to OFS0
     - input
     - offset code, CMOS levels
   * - GAIN4 to GAIN0
     - input
     - gain code, CMOS levels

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

Trim codes
----------

The offset code is sign-magnitude. OFS4 set makes the DAC source current into
the Rg node, a positive input-referred correction; OFS4 clear makes it sink.
OFS3 to OFS0 give the magnitude in steps of 0.5 mV, up to 7.5 mV. The gain code
selects a tap of the output resistor; code 16 gives 24.00 V/V and each code
adds 1/384 of that, from 23.00 V/V at code 0 to 24.94 V/V at code 31. Both
codes reset to OFS = 0 and GAIN = 16.

Production trim runs at 27 C, 1.8 V and a rail of 1.3 V. It reads OUT at 10%
and 80% of full scale, sets the offset code from the intercept at zero current
and refines it once on the measured DAC step, then sets the gain code from the
slope. It stops, and leaves the reset codes, on a reading outside 0 to 0.8 V,
a slope outside 24 V/V plus or minus 6%, a 10% reading under 30 mV, or a code
out of range. ``khasm/trim.py`` holds the procedure.

Power sequencing
----------------

VDD must come up before or with the sensed rail. The offset DAC's PMOS
sources sit in a well tied to VDD with their drains at the Rg node, so with
the rail up and VDD absent that junction conducts from the rail through Rg.
With the rail at its corner value and VDD held at 0 V, the macro draws
0.79 mA from the rail at tt and 1.14 mA at fast_hot. With VDD left open but
for 1 Mohm of other load, the rail lifts VDD to 0.66 V at tt and 0.88 V at
fast_hot (``sequence`` bench).

Power-up and overload
---------------------

OUT is not valid while VDD ramps. With the supply and the rail ramped
together over 10 us and no load current, OUT peaks at 1.65 V at most
(``function`` bench, all corners), and it stays within 1% of full scale of its
final value from 1.41 us after VDD reaches 1.71 V at the latest. The
ADC should ignore OUT for that time.

Above full scale OUT follows 24 times the shunt voltage until the buffer's
input range ends. For a 10 us overload from 50% of full scale, OUT peaks at
1.13 V at 150 mA (0.9 V steady, the rest is the overshoot of the step) and at
1.34 V at 250 mA at worst. It returns within 1% of full scale of its 50%
value 189 ns after the overload ends at worst (``overload`` bench, all
corners).

Curves
------

.. figure:: response.png

   Small-signal response from the shunt voltage to OUT at 5% and 100% of full
   scale at the five corners (``ac`` bench). At fast_hot and 5% the
   low-frequency gain is 23.6 V/V, because the OTA runs short of gain
   where the pass gate sits highest.

.. figure:: step.png

   OUT for a load step from 10 to 90 mA with 10 ns edges at the five corners
   (``step`` bench). OUT overshoots by 33% to 38% of full scale on the rising
   edge while the buffer recovers from slewing, and settles to 1% within
   112 ns. The overshoot is an open item.

.. figure:: core_layout.png

   The drawn core: khasm_ota, khasm_pass and khasm_rarray, from left to right
   (``make layout_plot``).

Not yet characterised
---------------------

The trim register, the channel's Python model and the trim yield over
model samples are not built. ``signoff/pending`` lists these with the rows
that are not met.
