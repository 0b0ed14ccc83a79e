Design failures
===============

Each entry gives what failed, why, and what was done. Figures of the current
design are from ``signoff run signoff/khasm.toml`` on this revision, with the
drawn core extracted and the other blocks schematic. Earlier ones are from
``signoff sim`` runs of the bench named in the entry, on the schematic unless
the entry says otherwise, and the first four OTA attempts from plain ngspice
runs of the OTA with an ideal 10 uA bias, as stated there. Where a limit is still
missed, every attempt at it is listed under its row.

OTA gain stuck near 60 dB
-------------------------
The first folded cascode peaked at 1,000 to 1,800 V/V. The NMOS mirror
(W/L 5/2) sat in triode because the cascode bias diode held its drains at
0.09 V, and the fold sources had 0.15 V across them. The self-cascode bias
first tried gives only a few Ut in weak inversion, far short of the 0.15 V
needed. Single narrow diodes, sized by a sweep at tt, slow_cold and
fast_hot, replaced it, and the mirror was widened. Peak gain is now 9,000 to
15,000 V/V.

Mirror pole at 45 MHz
---------------------
With the mirror at W/L 10/2 and 10 uA per side, node A had a pole near 45 MHz
and the full-scale loop at fast_cold had 45 degrees of phase margin. The
mirror went to L = 1 and the fold sources to 50 uA, which puts 23 uA in each
output branch. The margin is now 57.5 degrees at slow_cold, full scale
(``signoff run signoff/khasm.toml``, row pm_sense_loop, schematic).

Pass gate above the OTA's reach
-------------------------------
A pass device of W/L 200 (150/0.75) needs its gate at 1.39 V at fast_hot and
5% of full scale, where the OTA had 40 dB of gain left. W/L 133 (100/0.75)
lowers that to 1.37 V and raises the full-scale gate at slow_cold to 0.31 V.
The span that remains is the subject of the gate headroom rows below.

Default codes lost in every operating point
-------------------------------------------
The bench fixture drove the code pins with PWL sources that start at 0 V.
ngspice takes a PWL source's value at t = 0 for ``.op`` and ``.ac``, so every
operating-point bench ran at GAIN = 0 (a gain of 23.0) while the transient
benches ran at GAIN = 16. The ac bench showed a small-signal gain of 22.98.
The sources now carry an explicit DC value as well.

Floating ADC load in the loop and headroom benches
--------------------------------------------------
The fixture's 2 pF capacitor hung on a node that nothing drove in the benches
without the buffer on OUT, so the operating point failed with a singular
matrix. The buffer that loads the bias block now drives that node.

DC sweeps slow under the kit's compatibility mode
-------------------------------------------------
Under ngspice's HSPICE compatibility mode, which the kit's mismatch
expressions need and sign-off uses, every point of a DC sweep starts afresh
from the kit's initial junction guess instead of from the previous point. The
first headroom bench took 6 minutes. The second swept the load at its two end
points only and the OTA's held output in 20 mV steps, and still took about
215 s on an idle core, nearly all of it in the held-output sweep. From the
initial guess, plain Newton iteration failed for the held OTA above about
1.07 V at tt and at every level at slow_cold, and each failure cost about 500
iterations of gmin stepping. Raising itl1 or itl2, changing gminsteps or
srcsteps, and bypass alone did not help, because Newton iteration was not
converging at all.

The headroom bench now reads the open OTA's gain from a 1 Hz ``.ac`` at each
held level, with its output held through 1e12 H and the channel's supply,
rail and load set to zero, so each level's operating point solves little more
than the OTA. A nodeset on the OTA's folding, mirror and tail nodes lets
Newton iteration converge directly at every level and corner. The levels are
solved at reltol 1e-6, because the default left the gain 0.06 to 0.07 dB off
(about 1 mV on an edge). A run takes 16 to 20 s. The 70 dB edges are now
interpolated between the 20 mV grid points. On the old bench's sweep that
moved the margins by up to 20 mV, and the new bench agrees with that
interpolated reading within 1.8 mV at every corner in both ranges
(``signoff sim signoff/khasm.toml headroom --at gain_code=31``, extracted
core).

Noise sweep short of 5 MHz
--------------------------
``noise ... dec 20 1k 5meg`` stops at 4.47 MHz, the last point of its grid
below 5 MHz, so the band could not be integrated. The sweep runs to 10 MHz
and the integral stops at 5 MHz.

Trim runs outside sign-off
--------------------------
Run by hand, the trim deck stopped with "u0 at current temperature is not
positive": without the HSPICE compatibility mode ngspice reads the kit's
mismatch expressions differently. The trim bench writes its own .spiceinit.

Loop gain at 5% of full scale with I0 at 5 uA
---------------------------------------------
With the plan's I0 of 5 uA the pass device carried 7.5 uA at 5% of full
scale, and at fast_hot its gate sat at 1.35 V, where the OTA keeps 55 dB.
The loop gain there was 29.5 dB against the 30 dB of row loop_gain_low, and
the small-signal gain 3.5% low (``signoff sim signoff/khasm.toml loop
--corner fast_hot``, schematic). I0 went to 10 uA (ten DAC units and ten sink
units). The pass device's transconductance rises with its current and its
gate falls by 25 mV, so the loop gain is 37.6 dB and the loop's crossover
8.2 MHz at fast_hot, while the full-scale margin at fast_cold fell from 62.5 to
58.2 degrees (same runs).

Pass device squeezed at slow_cold full scale
--------------------------------------------
The first cascode reference, 110 kohm in khasm_vcref, left 0.10 V across the
pass device at slow_cold, full scale, against the 0.1 V that its saturation
needs there. RV went to 165 kohm, so the 2 uA replica current puts D 0.33 V
below SP and leaves 0.15 V across the pass device (row d_headroom_pass,
``headroom`` bench, schematic).

Output held at zero after power-up
----------------------------------
At 5% of full scale OUT stayed at 0 V for 5.8 us after VDD reached 1.71 V
(``function`` bench at tt, schematic). The DAC's PMOS unit gate line
IB_DACN, which feeds the I0 source and the DAC's 15 source units, was slewed
by 1 uA through about 6 pF, while the I0 sink on NB came up at once. Until the
source caught up, the sink took more than the pass current and D sat at 0 V.
The line is now driven by four source units as diode, fed with 4 uA by a 4:1
copy in khasm_bias, and the output is valid 1.24 us after VDD reaches 1.71 V
(same bench).

Bias start-up at ff, 85 C, 1.71 V with the passives low
--------------------------------------------------------
The first start-up was a latch set by a 5 by 5 um MIM capacitor that coupled
the supply ramp onto its set node, whose pull-down was the 128 um NMOS that
senses NG. On a 1 ms ramp at ff, 85 C, 1.71 V with resistors and capacitors
low and the rail at 1.5 V, the capacitor passed about 0.1 nA, the NMOS's
leakage won, and the latch settled as if the reference ran. The bias current
read 2.6e-5 of its intended value 100 us after the ramp, and 2 of 6 mismatch
samples missed there. The latch was not re-armed by a brief loss of supply
either: 5 to 10 us after VDD returned in 1 us from 20 us at 0 V the bias
current was 0.03 to 0.29 of its value at the five corners, and OUT was valid
only 11.1 to 13.4 us after VDD reached 1.71 V (``signoff sim
signoff/khasm.toml startup dropout`` on the latch, rows
startup_fast_hot_passives_low, restart and power_return_valid). The startup
bench now runs that crossing and a return from 20 us at 0 V, and the dropout
bench reads OUT after the return on khasm_analog.

The start-up now senses the reference's own current. Attempts:

1. A 128 um NMOS copy of MN1 against a weak PMOS pull-up, driving an injector
   into PG. The 1 us and 1 ms ramps started at the five corners and the
   crossing, but after 20 us at 0 V NG still held 0.35 V of charge while the
   core carried nothing, so the sense saw a running core. The bias current
   was 0.30 of its value 5 to 10 us after the return at slow_hot (startup
   bench).
2. A PMOS copy of the core current from PG against a weak NMOS pull-down,
   with a PMOS injector into NG. PG slewed through its 5 pF for about 1.5 us,
   and OUT was valid 4.95 us after the return (dropout bench at tt).
3. The same sense driving an NMOS injector on PG through an inverter. The
   core ran 0.25 us after the return, but the injection stopped before the
   Vgs-copy branch was up, and C3 (1.8 pF) charged from MP3's 0.5 uA, so OUT
   was valid 3.85 us after the return (dropout bench at tt).
4. A PMOS copy of the Vgs-copy branch (gate PC) in series with the core's
   copy, so the injection lasts until both branches carry current. This is
   the design. Ramps from 0.1 us to 3 ms start, ten rates at each of the
   five corners and eleven at the crossing, there over 6 mismatch samples as
   well (``signoff sim signoff/khasm.toml startup --at
   ramp_us=...``, schematic of khasm_bias), and OUT is valid 1.43 to 2.18 us
   after a return at the corners and 1.72 us at the crossing (``dropout``
   bench, extracted core). The reference's operating point, the bias loop's
   margin and the noise are unchanged, and the weak pull-down adds 0.9 uA of
   supply current.

Power-up rows with no load point
--------------------------------
The first run of rows power_up_peak and power_up_valid gave no value at any
corner: without an ``at`` list the function deck had no load_pct, and
ngspice stopped. Both rows now run at the function rows' own load points.

Layout of the drawn core
------------------------
- khasm_ota: the first drawing carried metal1 along every source and drain
  strip. The extra capacitance on F1, F2 and A took the full-scale phase
  margin at fast_cold from 55.9 to 50.9 degrees, and to 47.7 degrees at OFS
  code 31 (``loop`` bench on the first cut's channel with the OTA
  extracted). The signal strips now keep local interconnect with a contact
  under each via, and metal1 only where a strip meets a rail. F1's wiring fell
  from 38 to 25 fF and the margins to 53.7 and 50.3 degrees. About 1.3
  degrees of the remaining loss is the kit's model, which computes its
  corner threshold shift from the finger's width once the device is split
  into nf=1 units.
- khasm_pass: with contacts along the whole of each strip, the pass gate
  coupled 14.9 fF into D. That Miller capacitance cut the loop's crossover at
  5% of full scale from 13.9 to 11.8 MHz at fast_cold. The contacts now cover
  the middle fifth of each strip, which leaves 6.6 fF from G to D, and no strip
  carries more than about 15 uA.

Misses at the crossings
-----------------------
``make crossings`` ran the loop, ac, buffer and headroom benches at ten
crossings (``crossings/results.rst``, drawn core extracted, rerun with the
buffer's N1 clamp). Every binding row
holds there. The full-scale margin is lowest at sf and tt, -40 C, 1.71 V and
rail 1.5 V: 54.7 and 54.9 degrees, and 52.8 degrees at OFS code 31. Two rows
of the design's own miss:

- bandwidth_low_residual_1mv at sf, -40 C, rail 1.5 V: 3.39 MHz (3.42 MHz
  before the N1 clamp of the buffer). Slow NMOS devices at -40 C leave the
  buffer's first stage the least transconductance at OUT = 6 mV. The row is
  met at the five sign-off corners and the nine other crossings, from
  4.62 MHz up. Before the buffer of "Buffer near 0 V" the
  same crossing gave 0.97 MHz, and nine crossings missed.
- gate_headroom_high at tt, 85 C, rail 1.5 V: 0.061 V against 0.1 V, the same
  top-of-swing limit as at fast_hot. It stays listed.

Other blocks
------------
- Buffer: a first stage with an NMOS mirror load gave 25 dB, and at 30 mV and
  fast_hot its input pair reached the edge of triode, for an error of
  -1.6 mV. The first stage became a folded cascode.
- Bias: the loop that copies an NMOS Vgs onto R2 oscillated until a 1.8 pF
  capacitor set its dominant pole.
- DAC: switching the PMOS sources on and off at their gates moved the shared
  gate line by 55 mV, with a recovery of several microseconds. Idle sources
  are now steered to a dump node.
- Taps: five switches of W = 2 um in series reached 9.05 kohm at 0.65 V,
  85 C; W = 2.5 um holds 7.1 kohm.

Gate headroom and OTA gain at the corners
-----------------------------------------
Rows gate_headroom_low, gate_headroom_high and ota_gain (the plan's fix for
its first review finding) ask for 0.1 V between the pass gate and the output
span over which the OTA holds 70 dB. The gate spans 0.31 V (slow_cold, full
scale) to 1.37 V (fast_hot, 5%). Attempts, each run on the OTA with an ideal
10 uA bias, then checked in the headroom and loop benches:

1. NMOS cascodes and mirror widened (W 16 and 12 um). The 70 dB span at
   slow_cold fell from 0.37 V to 0.36 V; at fast_hot its top moved from 1.24 V
   to 1.26 V.
2. Stronger PMOS cascode bias and PMOS cascodes of W = 100 um. The top at
   fast_hot reached 1.27 V, and the full-scale phase margin at fast_cold fell
   by 8 degrees.
3. Fold sources cut to 40 uA. The top at fast_hot reached 1.28 V and the
   bottom at slow_cold 0.34 V, but the full-scale phase margin fell by about
   17 degrees, below the row.
4. NMOS side of attempt 1 with a stronger NMOS cascode bias (W = 1 um). The
   bottom at slow_cold is 0.35 V in the headroom bench, so the low margin went
   from -0.098 V to -0.038 V at slow_cold and from -0.007 V to +0.013 V at
   fast_cold; the OTA's gain at slow_cold, full scale, rose from 54 to 66 dB.
   This is the OTA now.
5. The pass device three times wider (W/L 400) with I0 of 10 uA, the OTA
   unchanged. The full-scale gate at slow_cold rose to 0.355 V and the 5% gate
   at fast_hot fell to 1.33 V, so the low margin is +0.005 V at slow_cold and
   the high margin -0.117 V at fast_hot; the OTA's gain at the fast_hot 5%
   gate rose from 50 to 60 dB (``signoff run signoff/khasm.toml``,
   schematic). Both margins still miss 0.1 V.

The top of the span at fast_hot is the limit: with VDD at 1.71 V and 85 C,
the fold source and the PMOS cascode need about 0.14 V each even in weak
inversion, which caps the 70 dB span near 1.43 V against the 1.47 V that
0.1 V of margin needs. The span reaches 1.21 V there today. Both rows and
ota_gain stay pending with their figures. The binding rows that they protect
hold at every corner: trimmed offset within 0.42 mV and trimmed gain error
within 0.28% over 30 samples at each corner, and the loop gain at 5% of full
scale is 37.5 dB or more (``signoff run signoff/khasm.toml``, drawn core
extracted).

Bandwidth of a trimmed part at 5% of full scale
-----------------------------------------------
Rows bandwidth_low_residual and bandwidth_low_residual_1mv hold the 5%
bandwidth with the DAC set to -0.5 mV and -1.0 mV, as a part left with that
residual offset would be. On the first cut the loop's crossover followed the
pass current, so the bandwidth fell to 3.7 MHz at -0.5 mV and to 1.3 to
2.9 MHz at -1.0 mV at the hot corners. Attempts:

1. A standing current I0 in the pass device (10 uA, sourced into X and sunk
   again at D below an output cascode). The loop no longer depends on the
   residual, and row bandwidth_low_residual is met, at 5.67 MHz worst
   (fast_hot). At -1.0 mV the channel reaches only 2.52 to 3.73 MHz. The
   ``ac`` bench's chain figures show why: the loop gives 5.5 to 7.0 MHz and the
   D node 11 to 16 MHz, but the buffer, with OUT at 6 mV, gives 3.2 to
   5.4 MHz (``signoff run signoff/khasm.toml`` of the previous revision,
   drawn core extracted).
2. A buffer that keeps its loop near 0 V (below). In the channel it now gives
   29 to 50 MHz at OUT = 6 mV, and row bandwidth_low_residual_1mv is met at
   every corner, at 4.90 MHz worst (slow_cold; ``signoff sim
   signoff/khasm.toml ac`` at the five corners, drawn core extracted).

Buffer near 0 V
---------------
At 6 mV and 85 C the old buffer's output device (nfet_01v8_lvt, 200 uA) had a
gain of 0.055, the Miller capacitor loaded the first stage's output N1 with
0.6 pF, and the closed-loop bandwidth was 2.4 MHz. Figures below are the
buffer bench's crossover and phase margin at fast_hot, at OUT = 6 mV unless
stated (``signoff sim signoff/khasm.toml buffer``, schematic):

1. Output stage cut to 50 uA, Miller capacitor kept: 3.5 MHz, but 32 deg at
   600 mV, because Cc still loaded N1.
2. Cc moved to the fold node F2, output stage at 200 and at 50 uA: 4.7 and
   7.0 MHz, with 50 and 9 deg at 600 mV.
3. Tail at 120 uA and wider cascodes: 9 to 13 MHz, 25 to 48 deg at 600 mV. The
   cascode gate, biased through a resistor, put a pole near 10 MHz.
4. A source follower driving a large output device: 17.4 MHz and 60 deg, but at
   slow_cold N1 reached 1.41 V, the PMOS load went into triode and the first
   stage's gain fell to about 200. Dropped.
5. A cascoded PMOS mirror with an lvt mirror device: a cascode fell into
   triode and the offset reached -1.2 mV. A regular-vt mirror device fixed it.
6. A regular-vt output device at 50 uA with Cc on F2: 16 to 19 MHz and 53 deg
   or more, but |1 + L| fell to 0.17 at slow_cold and OUT = 100 mV, a gain
   margin of 1.4 dB at 168 MHz from the inner loop N1, output device, OUT, Cc,
   F2, N1. The phase margin alone did not show it. Capacitance on N1, a
   resistor in series with Cc, and Cc split between F2 and the cascode source
   each failed to damp it.
7. The design now: Cc of 1.9 pF into F2, a 40 uA output stage with a
   regular-vt nfet_01v8 of W 40, 120 uA of tail, 120 uA fold sinks, narrow
   60 uA cascodes so that their drain capacitance stays off N1, and a
   cascoded regular-vt PMOS mirror with its own bias diode. At 6 mV it gives
   16.8 to 34 MHz of crossover with 54.5 deg or more at every corner, and a
   closed-loop bandwidth of 26 MHz at 85 C. OUT follows TAP within a
   constant of up to 0.26 mV (slow_cold), which the trim removes, plus 161 uV
   of spread from 5 to 630 mV. Settling at fast_hot rose from 75 to about
   107 ns, because the rising slew is now 40 uA into the load.

Overshoot of the load step
--------------------------
With the buffer above, OUT overshoots by 33% to 38% of full scale on the
rising 10% to 90% step, against none on the first cut. While OUT slews at
40 uA into the 2 pF load and Cc, the first stage's output N1 and the fold
node F2 fall to about 20 mV, and they need some 20 ns to recover once OUT
reaches the tap (``step`` bench at tt rerun with N1 and F2 saved). Settling
still met its row, at 112 ns worst (fast_hot). The design's own row
step_overshoot (10% of full scale) was listed until the second attempt:

1. Output stage at 80 uA: the overshoot at fast_hot and slow_hot fell to under
   1% of full scale, but slow_cold still peaked at 0.65 V (18%), and the
   crossover at OUT = 6 mV fell to 10.9 to 11.9 MHz at 85 C, under row
   buffer_crossover_near_zero. At 60 uA the overshoot came back in full
   (``signoff sim`` of the step and buffer benches at fast_hot, slow_hot and
   slow_cold).

2. A clamp on N1 (MCL, an NMOS follower from VDD whose gate sits one replica
   Vgs above a replica of M6 at a sixty-fourth of its current density): N1
   now stops near M6's threshold while OUT slews, and M6 conducts again within
   a few ns when OUT reaches the tap. The overshoot fell to 4.4% to 6.4% of
   full scale at the five corners, and settling to 56 to 77 ns (step bench
   rerun from the extracted core of the last signoff run with the new buffer,
   fast_hot worst). An earlier sizing, with minimum-length clamp devices and
   the replica at a sixteenth of M6's current density, held N1 higher but
   drew current through the clamp at the operating point and cut the
   buffer's loop gain at 0.6 V from 83.5 dB to 34.5 dB (buffer bench,
   fast_hot). The sizing kept
   leaves 56.7 dB there and 51.3 dB at 30 mV, and the 6 mV crossover at
   15.8 MHz (slow_hot). The row is met.

The same collapse raised OUT's peak during the supply ramp, from 0.83 V to
1.65 V at slow_cold (row power_up_peak). With the clamp it is 1.22 V there.

Near 0 V no pull-down at OUT can have a local gain above about
(exp(V/Ut) - 1)/n, some 0.15 at 6 mV and 85 C, so the crossover there has to
come from the first stage's transconductance over the capacitance on N1.

Model bench
-----------
Three faults of the model bench itself, each found at one corner of
``signoff sim signoff/khasm.toml model`` with the drawn core extracted:

- The I0 sink was first tabulated against the pass current at every gate
  step. Below about 12 uA the sink takes the whole pass current and D falls,
  so the step from 8 to 20 uA interpolated a sink current well under I0, and
  the model read 3 mV high at 5% of full scale. The agreement was 0.51% FS at
  tt against the 0.3% FS of row model_agreement. The sink is now read only
  where the cascode still carries 1 uA or more and held at its lowest such
  value below that. The agreement at tt is 0.014% FS.
- The block deck holds the OTA's output, X and OUTR through 1 GH chokes, so
  that .noise sees those nodes open. Every operating point of that deck needs
  gmin stepping under the HSPICE compatibility mode, and the operating point
  of a .noise run has none to fall back on, so every noise run stopped with
  "Too many iterations without convergence". With itl1 at 2000 for the whole
  deck the noise runs converged, but each plain operating point then spent
  its 2000 iterations before stepping gmin, and four of them took 830 s. The
  bench now raises itl1 to 300 for the noise runs alone.
- The pass gate first stepped the whole way from 0.1 to 1.0 V below X. At
  fast_hot the upper steps drove several hundred microamperes into Rout,
  OUTR rose above 1.3 V, and one operating point ran for more than 30 s before
  the run was stopped. The sweep now ends once the pass device carries
  150 uA, about twice what 110% of full scale with the full DAC code needs.

Trim yield short of 99.9%
-------------------------
With the first procedure, ``make trim_yield`` gave 99.91% at tt, 99.98% at
slow_cold, 99.72% at fast_hot, 99.97% at slow_hot and 99.85% at fast_cold
(model, 10,000 samples a corner). Every part that failed was a trim that
stopped. Its 10% reading was still under 30 mV after the procedure lifted the offset code
to +8, which corrects only 3.7 to 4.3 mV. Offsets below about -5 mV therefore
fall outside the procedure's reach, although the DAC covers -7.5 mV. That is
3 sigma of the 1.65 mV spread of the OTA's input offset over 30 samples at tt,
against the plan's 1.5 mV. No trimmed part misses the offset or gain limit: the
worst are 0.39 mV and 0.34%.

The procedure now reads both points once more at +15 when the 10% reading
still clips at +8, so it reaches the end of the DAC's range (``khasm/trim.py``,
with tests of channels at -5.2, -6.0, -8.5 and -9.2 mV). Every one of the
10,000 samples now trims at each corner, with the worst offset at 0.40 mV and
the worst gain error at 0.38% (``make trim_yield`` on records of the current
design).

A first draw of each DAC bit's mismatch apart from I0's gave a bit error of
2.5% sigma, mostly the shared gate line, and put false 7 to 8 carry errors
into the trim's secant step. Each bit is now drawn as a departure from I0 of
its side (0.5% to 1.0% sigma).

The 400 mA range
----------------

Phase margin lost to the INN mux
  The mux puts about 500 ohm and the switches' capacitance in series with the
  OTA's inverting input, and SW_S about 200 ohm between X1 and X4. In the
  100 mA range at fast_cold, full scale, the schematic lost 1.6 degrees at
  OFS 0 (58.39 to 56.80) and 1.9 degrees at OFS 31 (57.24 to 55.36;
  ``signoff sim signoff/khasm.toml loop --corner fast_cold --schematic``,
  before and after the mux). With the core extracted the loss is larger.
  pm_sense_loop went from 57.91 to 55.91 degrees at fast_cold (2.0 degrees)
  and from 63.80 to 61.64 degrees at tt (2.2 degrees), and
  pm_sense_loop_dac at OFS 31 from 57.00 to 54.62 degrees at fast_cold
  (2.4 degrees; ``signoff run signoff/khasm.toml``, extracted core, before
  and after the range was added).

  The mux and the compensation were revisited on the schematic at
  fast_cold, full scale. The mux at twice its width gave 56.59 and 55.16
  degrees at OFS 0 and 31, at half its width 56.53 and 55.09, and SW_S at
  twice its width 55.96 and 54.43, so each of them sits near its best size
  today. 100 fF more on G gave 60.74 and 58.75 degrees but cut the 5%
  bandwidth with a residual offset of -1.0 mV by 11%, and that row
  (bandwidth_low_residual_1mv) is the channel's tightest at 4.69 MHz
  against 4 MHz (slow_hot, extracted). The margin at 54.6 degrees or more
  was kept in favour of that bandwidth, and the loss of up to 2.4 degrees
  stands.

Sense loop at 32 degrees in the 400 mA range
  With Rg four times larger, the loop's feedback factor at X4 rose about
  three times and the first cut, with no compensation switched by RANGE,
  had 32 degrees of margin at fast_cold and full scale. A MIM capacitor of
  22 by 22 um, switched onto G in the 400 mA range, brought it to 63.4
  degrees (``signoff sim ... loop --at range=1``, schematic).

Ripple rejection of 37.9 dB in the 400 mA range
  The switched capacitor's bottom plate was on VSS, so it drew the sensed
  rail's ripple from the OTA's output through G, which follows SN. With the
  plate returned to SN the ripple bench gives 68.3 and 65.2 dB at 5% and
  100% of full scale at tt, and the margin at fast_cold rose from 63.4 to
  64.7 degrees (``signoff sim ... ripple --at range=1``, schematic).

Noise of 61.3 uV in the 400 mA range
  I0's source and sink noise and drift are read four times larger through
  the 2 kohm of RG1 to RG4. With the whole 10 uA of I0 the noise bench gave
  61.3 uV rms at tt. Five of the ten source units in khasm_dac and five of
  the ten sink units in khasm_pass are now switched off by RANGE, which
  gives 57.1 and 57.5 uV at 5% and 100% of full scale (``signoff sim ...
  noise --at range=1``, schematic). The drift of I0 between its source and
  sink from 27 C to the corner was -82 nA at fast_hot, -114 nA at fast_cold,
  -26 nA at slow_cold and -123 nA at slow_hot before the halving. Drawing
  both halves from one bias branch was tried first and left the drift no
  smaller.

Range change settling in 252 ns
  When RANGE rose, the five idle I0 source units were simply cut off from
  I0. Their drains rose to VDD, the units fell into triode and their channel
  charge, 80 um2 a unit, moved IB_DACN by 10 mV. The DAC's currents then
  recovered with the bias line's own slow time constant, and OUT took 252 ns
  to come within 1% of full scale after RANGE fell (``signoff sim ...
  range_change --corner tt``, schematic). The idle units are now steered to
  the DAC's dump, which sits near X4's level, so they stay in saturation.
  The same bench, with OFS 19 and OFS 5 in the two pairs, now settles in
  83 ns.

Gate headroom and OTA gain in the 400 mA range
  Rows gate_headroom_low_400, gate_headroom_high_400 and ota_gain_400 miss
  for the reason that the 100 mA range's rows do, and by more. X4 sits
  100 mV below SP at full scale where X1 sat 25 mV below it, so the full-scale
  pass gate at slow_cold falls from 0.355 V to 0.28 V, under the OTA's 70 dB
  floor of 0.35 V. At fast_hot the 5% gate sits at 1.33 to 1.38 V against a
  70 dB ceiling of 1.21 V. Attempts, each run with the headroom bench at
  slow_cold and fast_hot and the loop bench at fast_hot, 5% of full scale,
  all in the 400 mA range on the schematic:

  1. I0 at its full 10 uA in both ranges (the first cut). Low margin
     -0.078 V, high margin -0.115 V, OTA gain 60.0 dB.
  2. I0 halved in the 400 mA range (this design, chosen for the noise and
     drift of R19 and R20). Low margin -0.072 V, high margin -0.144 V, OTA
     gain 54.1 dB.
  3. The pass device half as wide again (W 450 um). Low margin -0.050 V,
     high margin -0.167 V, OTA gain 48.8 dB.

  Sizing the pass device or I0 moves both ends of the gate's range together,
  while the two misses lie at opposite ends, 0.17 V short at slow_cold and
  0.24 V short at fast_hot. Only a wider OTA span would meet both, and the
  100 mA range's analysis shows that span capped near 1.43 V at fast_hot on
  1.71 V. With the core extracted the design gives -0.073 V at slow_cold,
  -0.145 V at fast_hot, and an OTA gain of 54.1 dB (fast_hot, 5%) and
  59.1 dB (slow_cold, full scale) (``signoff run signoff/khasm.toml``). The
  three rows stay pending with these figures. The rows that they protect
  hold: trimmed offset within 0.48 mV and trimmed gain error within 0.18%
  over 30 samples at each corner, and the 5% loop gain is 39.3 dB or more.

Sign-off's cost
---------------

Trapezoidal ringing in the range-change bench
  At 5 ns steps the trapezoidal rule alternated sign from one step to the
  next for about 60 ns after each edge of RANGE, and the bench read its
  settling about 30 ns long: 96 ns at tt and 121 ns at fast_hot where runs
  at 1 ns give 63 and 90 ns. The range-change figures quoted above and in
  earlier datasheet tables carry that ringing. At 2 ns the bench agreed with
  1 ns but cost twice as much as now. The bench runs with trtol=1 and a
  20 ns largest step, which keeps the steps short at the edges, and reads
  65.6 and 90.7 ns in 1,030 points.

Coarser steps in the step, overload and function benches
  The step bench at 5 ns rang by about 4 mV for 150 ns after each edge and
  read its settling at 81 ns against 62 ns at 1 ns. At 2 ns its overshoot
  read 4.28% FS against 4.86% FS, because the ring after the slew peaks for
  about 3 ns. A 20 ns largest step with trtol=1 let the steps grow through
  the end of the slew and read the overshoot at 4.11% FS. The overload bench
  at 2 ns read the peak at the start of the overload 0.7 mV low. The function
  bench at 20 ns moved power_up_valid by up to 37 ns. Every one of these
  stays at its former step (1 ns, 1 ns and 10 ns); the benches are cheaper
  because each level is now read over 0.3 us from 2 us after its event and
  each run ends 2.35 us after its last event, with KLU as the linear solver.
  Releasing the reset at 10.5 us instead of 12 us moved power_up_valid by 2
  to 3 ns, because the new breakpoints shifted the step grid during the
  power-up settling, so the release stays at 12 us.

Settling read at the simulator's points
  The settling figures were the time of the first point inside the band, so
  they sat on the simulator's steps and were up to one step late (9.6 ns on
  the function bench's 10 ns grid). The entry into the band is now
  interpolated between the last point outside and the next, so the step
  bench's 64 ns at tt reads 63.5 ns and power_up_valid at tt, 100% FS,
  1.149 us reads 1.140 us on the same waveform.

Trim readings solved from nothing
  Each trim reading set its codes, load and conditions with alterparam and
  reset, and its ``op`` took 1,100 to 1,340 Newton iterations of gmin
  stepping, about 1.4 s on an idle core, because under the HSPICE
  compatibility mode an operating point never starts from the last
  solution. A ``dc`` sweep does not carry it either, even of a dummy source.
  The readings now change the fixture's sources with ``alter`` and write the
  last solution into each transistor's initial conditions, from which the
  next ``op`` starts Newton iteration. A step of load, supply or temperature
  converges from there, halved up to twice where needed, in 0.03 to 0.05 s.
  A change of offset or gain code, of range, or any change while OUT is
  clipped does not converge from the held solution, even in small steps of
  the pin voltages or with itl1 at 1000, because the iterations run away in
  the buffer. Those readings are solved by gmin stepping from nothing, as
  before. Source stepping would save 0.3 s each but moved the figures by up
  to 0.0009 mV and 0.0004%, and ``option bypass=1`` gave a wrong operating
  point (OUT at 1.01 V instead of 0.043 V), so neither is used. A sample of
  the trim bench now takes 0.29 of its former time, with the same codes and
  the same figures within 2e-6 mV and 3e-6% on three samples at tt and
  three at slow_cold. trim_swapped takes 0.47 of its former time, short of a
  third, because its reversed-load readings sit at the output floor and each
  of its code changes needs an operating point from nothing.
