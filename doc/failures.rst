Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the design or the
benches.

Comparator
----------

- The first cut gave wrong-sign decisions at ±1.2 mV at tt, ss_cold and ss_hot, and at ±0.1 mV at
  every corner. The second stage decided while the first stage was still balanced, and the
  gate-drain coupling of its reset devices flipped the first stage, whose control pair then
  overrode the second stage. The reset devices are now low Vt and 2 um wide, and the second-stage
  tail and latch pMOS are 1 um wide, so the outputs stay held until the first stage has decided.
- A standard-Vt input pair at 0.74 V common mode and ss_cold gave the wrong sign and took 3.4 ns.
  The input pair is now low Vt.
- A standard-Vt control pair barely conducts near the first-stage balance level (about 0.7 V) at
  ss_cold, so the first stage stalled and ±0.1 mV inputs were inverted. The control pair is now low
  Vt.
- The input pair was first sized with the standard nMOS mismatch of 3.4 mV um, but the kit's low-Vt
  nMOS has 5.46 mV um. The pair was resized to 8 um2 a device with the low-Vt figure.
- In 2 of 30 offset samples the bench found no flip, because the first decision after the operating
  point starts from other internal voltages than the periodic state and disagreed with the levels
  after it. Each pass of the offset staircase now starts with a cycle that is not read.
- The offset bench's check for a failed measure fired on a Q level of -9 uV. It now uses a sentinel
  of -1 checked against -0.5.
- ngspice drops the vectors of one transient when the next one starts a new plot, so the offset
  bench lost its earlier results. It carries them across in control variables.
- A near-metastable decision read 3.40 ns with a 10 ps step and 2.23 ns with 100 ps. The comparator
  bench keeps a 10 ps step. The offset bench used 50 ps, which gave the same offset as 20 ps on one
  sample. It now takes a 1 ns largest step, because it reads decisions and no edges.
- A deck run by hand in plain ngspice gave other mismatch draws than the same seed under signoff
  (7.05 against 7.95 mV), because signoff selects ngspice's hsa compatibility mode. A run by hand
  needs ``set ngbehavior=hsa`` in its start-up file.
- The comparator bench's last decision ended after the transient stopped once its measurement moved
  to Tcl, which reads each clock pulse to its falling edge. The transient now runs to 400 ns.

- The 2 ns stretch decision time was missed at ss_hot (2.03 ns on the schematic), and about 4 fF of
  wiring on each inner node was seen to add 0.4 ns there. Most of the time is the first-stage
  fall: FN reached half supply 1.55 ns after CKC, and the second stage and SR latch took the other
  0.5 ns. Each attempt below was a scratch run of the comparator bench at ss_hot, and the offset
  sigma came from the offset bench over the 30 fixed-seed samples.

  - A 4 um tail in place of 2 um gave 1.85 ns (schematic).
  - The 4 um tail with an input pair of 16/0.5 um (the same 8 um2 of gate) gave 1.40 ns, but the
    offset sigma rose from 3.46 to 3.86 mV, so it was not kept.
  - The 4 um tail with an input pair of 12/0.75 um (9 um2) gave 1.56 ns with the offset sigma
    unchanged at 3.46 mV, and decisions kept their sign at ±0.02 mV at every corner. The input pair
    kept these sizes. The larger gate adds about 9 fF to each top plate.
  - On the first drawn cell this gave 2.20 ns extracted, because FN and FP each carried 13 fF of
    wiring. An 8 um tail with a control pair of 4/0.5 um then gave 1.95 ns extracted, but on the
    schematic the decisions at ±0.02 mV took the wrong sign at ss_cold, because the weaker control
    pair let the second stage's kickback decide, as in the first cut. The control pair stays
    6/0.5 um.
  - With the cross-quad layout below and an 8 um tail the cell gave 2.03 ns extracted, 12 um gave
    2.00 ns and 16 um 1.98 ns. The tail is now 16 um, and the extracted decision time of the sign-off
    run is 1.98 ns at ss_hot, which meets the stretch goal by 0.02 ns.

- The first drawn comparator had a systematic offset of 0.45 mV extracted (0.005 mV on the
  schematic), so decisions at ±0.02 mV took the wrong sign at every corner. Its input pair was a
  one-row ABBA, in which FN's halves sit at the row ends and FP's in the middle, so FN and FP saw
  different wiring. The schematic showed that 0.1 fF between FN and CKC moves the offset by about
  2 mV. The pair is now a cross-quad, the cell is a mirror image with FN and FP exchanged, and each
  crossing of mirror nets is shielded so that both nets see the same neighbours. FN and FP now agree
  within 2 aF and the sign holds at ±0.02 mV at every corner.
- An earlier extracted cell read Q high at every input, because FN and FP saw about 1 fF of
  different coupling to CKC and CKB. Every row was then mirrored, the clock columns were kept away
  from FN and FP, and FN and FP got columns of their own.
- The layout script once stopped on a Tcl error and left the previous GDS in place, and Magic still
  ended with status 0. ``make layout`` now removes the GDS first and fails if none is written.
- Metal 2 and metal 3 spacing errors came from via pads of neighbouring tracks and from VSS columns
  next to Q and QB. Tracks are now as tall as their via pads, and the VSS columns moved onto
  substrate taps beside the dummies. Vias stacked on the switches' gate contacts crowded metal 1,
  so they sit on a short lift.
- The planted fault of an input pair at minimum length no longer breaks the specification. With
  the pair at 12/0.15 in place of 12/0.75 the extracted offset sigma is 5.78 mV, inside the 6 mV
  limit, because the short pair's gain divides the share of the switches and control pair. The
  fault stays planted and listed as a miss on the pending list. A second slip, the switches left
  at the symbol's default size of 1/0.15, gives 9.57 mV and is caught by the same row. A pair
  typed as 1.2 um wide was tried too, but its 0.6 um halves broke the layout's DRC and the
  comparator found no flip in the offset bench's range, and a fault must fail a row rather than
  stop its bench.

Sampler
-------

- A standard-Vt transmission gate measured about 80 kOhm at a 0.9 V input at ss, 1.62 V and
  -40 C, far above its 5 kOhm budget, because both devices are below threshold there. Both switch
  devices are now low Vt.

Capacitor array
---------------

- The first cdac block bench read the supply from ``.param vdd`` inside its control block, which
  cannot see parameters, so every measure failed. The bench now reads the supply from a node.
- The MSB time constant first read 0.07 ns, because the top plate undershoots while the other
  bottom plates are pulled back and the 63% crossing caught the undershoot. The bench then fitted
  the tail between 1 and 3 ns after the edge.
- That fit read 3.53 ns at ss_cold on the extracted cell, over the 3.5 ns budget, but 1 to 3 ns is
  still inside the undershoot's recovery. A fixed window from 8 to 16 ns gave 1.45 ns at ss_cold,
  and 12.7 ns at ff_hot (75.9 ns on the schematic), because at the fast corners the tail has
  reached the bias resistor's drift by 8 ns. The bench now fits from 1 mV to 0.1 mV short of the
  final level, which gives 1.44 ns at ss_cold and 0.59 ns at ff_hot.
- Steps of 1.1 V cannot end at 0.81 to 0.99 V within 1.62 V rails. The sampler bench starts 1.1 V
  away where the rails allow and from the far rail otherwise, and prints the start.

SAR logic and co-simulation
---------------------------

- Without a timescale, Icarus runs under d_cosim but its outputs never change, with no warning. The
  RTL carries a timescale.
- With a threshold band on the input bridges, a clock edge passes through the unknown state, and
  0 to x to 1 counts as two rising edges (SAMPLE was high for 3 cycles instead of 6). Both
  thresholds are now at half supply.
- ngspice lowers the case of a path in ``sim_args``, and with a mixed-case path Icarus finds no file
  and ngspice hangs. The benches link the compiled logic into the run folder under a plain name.
- With 1 ps on both the bridges and d_cosim, ngspice warns of outputs scheduled with an impossible
  delay. The bridges take 10 ps and d_cosim 100 ps.
- A behavioural comparator in the unit tests widened the drive lines before inverting them, so every
  code read 1023. It now inverts into a 10-bit variable first.

Whole converter
---------------

- The first dcset run found seven conversions where eight were expected, because the transient
  stopped 40 ns after the last EOC rose and the EOC pulse had not ended. The run now stops 80 ns
  after it.
- Power-down and wake benches that started in power-down drove the top plates to -0.8 V at the
  start. The co-simulated logic has no outputs at the operating point, so every drive line is low
  there, and the switch to the sampling state at the first event pushed the floating top plates
  below ground. Both benches now start with the converter active, and the lowest input voltage is
  counted from the end of the first sampling phase.
- With ngspice's default tolerances the end codes of the DC set moved by 1 to 2 codes against a
  run with reltol 1e-4 (ss_cold: 30 and 993 against 32 and 992). Every bench now runs with
  reltol 1e-4.

Build and sign-off
------------------

- ``make`` first failed after a good typical conversion, because ``signoff sim`` exits non-zero while
  any row of the bench is unmeasured, and the model's agreement row had no figure yet. Now that
  dcset prints it, the typical target fails on a non-zero exit again, and runs with
  ``--samples 0`` so that it does not also convert the five mismatch samples.
- The power-down current at tt (0.9 nA) was refused as a figure without its unit's prefix. The
  powerdown bench now lists current_ua as printed in uA.
- ``signoff sim --corner`` replaces the corners of every row, so a first crossing run of the DC set
  also ran the five mismatch samples at each crossing corner. ``make crossings`` passes
  ``--samples 0``.
- The first frame of the kickback bench starts from the operating point and left 0.146 mV on the
  floating plates, far above the periodic state. The bench now opens with a frame that is not read.
- A known-answer test of the kickback measurement did not fail when the reading after the last
  decision of a frame was taken at the wrong time, because the test signal was flat there. The test
  signal now steps after the last decision.

Model
-----

- With α alone the model's slope was 1.9% off the transistors' at tt, against the 0.2% that model
  agreement needs. Two effects that no bench had measured were found. The samplers hold 0.6% to
  2.0% more difference than their inputs, from the switches' charge, and each clock's kick reaches
  the bottom plates through drivers of unequal strength, which gives a decision offset of up to
  9.7 mV that follows the trial code. Both are now measured at each corner and carried by the
  model, and model_error_lsb at tt went to 0.43 LSB.
- The first search for the code-dependent offset made one decision after a long reset and found
  -11.25 mV at tt, which moved the model's end codes past the transistors'. A decision that follows
  another one at the converter's clock sees about 30% less kick, so each read decision now follows
  an unread one.
- The first noise estimate took the free operating point with CKC high. At tt the input pair's
  transconductance there is a seventh of its value while it integrates, which gave 1.80 mV, and at
  ss_hot and ff_hot both first-stage nodes settled near ground and gave 159 mV and 34 mV. The
  estimate now holds FN and FP at the levels that they pass while integrating.
- The integration time was first taken where the first stage's common mode crosses VDDA/2, but it
  settles above VDDA/2 at ss_hot and ff_hot and crossed only after regeneration. It is now the
  time to 90% of the fall to the settled level.
- Icarus 13 stopped on several forms in the model: ``expect`` is a keyword, a ``case`` on strings
  compared wrongly at run time, functions cannot take unpacked arrays or inout ports, and an
  output argument into an array element crashed vvp. The parameter reader now compares strings
  with ``if`` and assigns array elements directly.
- The stimulus testbench counted a frame at time 0, because SAMPLE going from x to 0 is a falling
  edge, so every DC level was converted one frame late. Frames are now counted on SAMPLE's rising
  edge.
- The first planted slip in the sampler, its pMOS drawn at W = 6 um (the width of one finger) in
  place of 24 um, left the model's SNDR at ss_hot at 58.8 dB, inside the row, so it was not
  planted. The decimal slip in the pMOS length (3.5 um for 0.35 um) gives 54.0 dB and is the
  planted fault.
- The tracking copies were first moved into the 50 ns sampling deck with their ramps crossing at
  45 ns. τ came out up to 1.0% short at ss_cold, because the lag behind a ramp was still settling,
  and with the crossing at 95 ns the two upper levels were still 4e-4 short. The tracking copies
  now run in the 250 ns arrays deck with the attenuation copy, crossing at 240 ns as before.
- With the tracking copies gone from it, the sampling deck's C_top rose by up to 1.2e-4 (ss_hot),
  over the 1e-4 agreement that the split was held to. The capacitance copies share VREF and its
  1 Ohm with the other copies, and the tracking ramps had moved VREF during the capacitance window.
  On a VREF source of its own the figure rises by 3.8e-4. This is not fixed. C_top sets only the
  model's kT/C noise.

Logic
-----

- Icarus refused a variable named ``before`` and the pattern ``'{default: 0}``, and vvp crashed on
  a queue declared inside an automatic task. The testbenches avoid all three.
- A monitor error in the same time step as the last case's check was printed after the report
  and not counted. The bench now waits two edges before it reports.
- The flow's ``buffer_ports`` put a delay cell (clkdlybuf4s15_1, 0.84 ns) on every port, which cut
  the setup slack to 0.59 ns. The flow now asks for sky130_fd_sc_hd__buf_4, and the slack is 1.06
  ns.
- ``check_setup`` reported PD and RST_N without an input delay. They now have 0 ns on CLK, and the
  path to the asynchronous pins is bounded to 5 ns.
- A second run of the flow in the same folder reused every stage. The flow script now empties its
  folders first.
- OpenSTA matched only the ports of an RTL activity dump (37 of 667 pins), so the power estimate
  simulates the routed netlist instead. With unit delays in the kit's cell models the testbench
  failed (8 checks and 23 unknown outputs at 1 ns), so the netlist runs with zero delay.


Capacitor array layout
----------------------

- The first drawn array gave the centre columns 2.4 um wide metal3 plates, so that six metal2
  lines could take their via2 under them. The wider plates caught more of the capm fringe, and the
  extraction gave 0.33 fF from TOP to each bit-5 unit's plate against 0.26 fF in the whole
  columns, which by that count makes bit 5 about 0.6 LSB heavy. The plates are now as narrow as any other, and a metal3
  tab reaches each via2.
- With the whole columns' plates unbroken and the centre columns' broken at every change of group,
  the bit-weight bench gave -0.19 LSB on bit 9 and +0.16 LSB on bit 5 at tt, because the metal3
  left in the wide row gaps adds coupling under the straps. Every plate now breaks at every wide
  row gap, and the worst bit is 0.11 LSB at tt.
- The first planted slip moved two bit-8 units onto bit 9's line. LVS refused it, because it
  compares the merged MIM area of each bit exactly (740.16 against 737.28 um2), although the
  change is under 1%. A slip that moves units cannot reach the bit-weight row, so the planted
  fault widens the metal4 straps over the bit-8 columns, which changes no device or net.
- In a scratch check the script stopped on its own assertion, Magic still ended with status 0, and
  LVS then passed on the GDS of the run before. ``make layout`` removes each GDS before Magic runs
  and fails if it is not written again.
- With the extracted arrays in the converter and its top-plate estimate down to 20 fF,
  model_agreement read 1.29 LSB (ss_hot) to 1.71 LSB (ss_cold), over its 1 LSB limit. The model's
  parameter decks still add 40 fF to each top plate, so the model's α is about 0.5% low and its end
  codes lie 2 to 3 codes further out. With 20 fF in those decks too, a scratch run at tt gives
  0.43 LSB. The decks' estimate must follow the converter's.
- The bit-weight row held each bit's error to 0.5 LSB against the end-point LSB. Bit 9's error is
  then minus the sum of the others and the mid-scale DNL twice it, so the row admitted a DNL of
  -1 LSB, a missing code. Straps widened over the two centre columns read 0.403 LSB at ss_cold and
  passed, with a mid-scale DNL of -0.81 LSB. The row now holds the worst carry DNL, and the planted
  fault is that widening (0.81 to 1.30 LSB over the corners).
- The note said that the metal3 plates shield the top plate from the substrate, but the straps and
  bars crossed bare field in the wide row gaps, along the bars and beside every column. Magic
  joins the substrate to VSS through the tap rail, so the netlist showed only 53.6 fF to VSS. A
  scratch extraction with the substrate contacts erased gave 30.8 fF of it to the substrate.
  Metal1 bands under the gaps and bars alone left 19.8 fF, mostly the straps' fringe beside the
  columns. With stripes between the columns as well, 2.07 fF is left, and the top-plate wiring
  rises to 78.93 fF against the 85 fF budget.

Model against the transistors
-----------------------------

- The model's sampler had one gain, taken at ±1 V, but the samplers' gain falls with the input
  difference (1.0147 at 0.1 V to 1.0118 at 1.1 V at tt). The model therefore missed an S-shaped
  static error of about ±0.3 LSB and read better than the transistors on a sine. It now carries
  the odd gain g(Δ) measured at six levels, and the code-dependent offset is read with the gain
  at each search's own flip.
- model_agreement compared the model with comparator noise and kT/C on against noiseless
  transistor runs, so its figure moved with the noise seed (0.14 to 0.71 LSB at tt). The dcset
  bench now runs the model with noise off.
- model_sndr came from one noise seed, and the 59 dB stretch was called met on a draw that other
  seeds missed. The figure is now the mean of seeds 1 to 8, printed with its spread and the
  noise-off figure.
- The comparator's noise window ended while FN - FP still grew from the input, and the note
  called the estimate low without support. A second estimate over a window that runs into
  regeneration came out higher at ss_hot (0.55 mV against 0.45 mV). The model now takes the
  larger, and the mean SNDR at ss_hot fell below the 59 dB stretch.
- The model's late-decision rule never fired. It needed an input below about 1e-73 V, and its
  half cycle was a constant. A transistor run with both inputs on one source resolved within a few
  nanoseconds at ss_hot, so the rule was dropped (see the late decisions in the design note).

Comparator margins
------------------

- The tail was first drawn as eight fingers with the pair rows spaced for the old 6 um halves, and
  the decision time at ss_hot was 1.999 ns (capacitance only), no better than the one-finger cell.
  Capacitance-only extraction sees no poly resistance, so the fingers gain only through the
  shorter wiring. The pair rows were closed up to the 3 um fingers, which gave 1.989 ns.
- With the input-pair halves in two fingers at 0.15 um, the kit's generator puts the gate contacts
  of neighbouring fingers at opposite ends, so a gate tied at the bottom only would have left half
  of each device floating in the minimum-length fault. Every pair half now has gate bars at both
  ends, each tied to its input column.
- The first link from a lower pair half's far gate bar to its input column ran on metal 1. With
  the pair at minimum length the halves move towards the axis, and the link crossed the dummy's
  metal 1, which shorted INP and INN to VSS in the planted fault's extraction. The link now runs on
  metal 2. In the same way, switches at the symbol's default size lowered the tail row until the
  CKC bar under the tail lay on the VSS rail, so the row's height now leaves room for that bar
  whatever the switch size.
- The aim of 1.8 ns at the locked corners and 2 ns at the skew corners (capacitance only) took
  three attempts, each a scratch run of the comparator bench at ss_hot and fs_hot on the extracted
  cell and, where it was faster, the same bench at ±0.02 mV at tt, ss_cold, ss_hot and ff_hot.

  - A control pair of 4.2/0.35 um (the same W/L as 6/0.5, half the gate area) gave 1.846 ns at
    ss_hot and 1.987 ns at fs_hot, but the ±0.02 mV decisions took the wrong sign at every corner.
    With less capacitance on FN and FP the second stage's kickback decides again, as in the first
    cut. The control pair stays 6/0.5 um.
  - NOR latch pMOS of 4 um in place of 2 um gave 2.070 ns at ss_hot and 2.172 ns at fs_hot,
    slower, because their gates load OP and ON.
  - A second-stage tail of 2 um in place of 1 um gave 1.833 ns at ss_hot and 2.003 ns at fs_hot,
    and the ±0.02 mV decisions kept their sign at every corner. It misses the aim by 0.03 ns at
    ss_hot and 0.003 ns at fs_hot. After three misses this best attempt is kept, and the 2 ns
    stretch goal is met at every locked corner.
- With the new cell the planted faults read again on the offset bench (``signoff sim
  signoff/miniwakeadc.toml offset --corner tt --samples 30`` on patched copies, extracted,
  capacitance only). The input pair at minimum length gives 7.21 mV and is caught. The switches at
  the symbol's default size give 10.3 mV over 29 samples, and the thirtieth finds no flip within
  the bench's ±27.5 mV, so the row is reported as not measured. Both fail offset_sigma, but the
  second no longer through a measured sigma. A wider first pass of the staircase would measure it,
  at about a third more run time for every offset run, and is not made here.
- The first ``make crossings`` on the new cell ended in error. The DC set bench gave its codes at
  every crossing but stopped in the model's parameter stage at ss_low_cold (the offset staircase
  read high from its first level) and at fs_hot (TOPP - TOPN still moved by 0.19 mV in the 10 ns
  before a reading). Neither is fixed yet. The first needs the staircase to start lower, and the
  second a longer settling time before the readings at that corner.

Converter with the drawn arrays
-------------------------------

- The first whole run with the new comparator and the extracted arrays stopped the DC set at
  ss_cold in the model's offset search. Its fourth pass started 0.01 mV below the last level that
  had read low in the third and read high from its first level, because a fresh run's flip lay a
  few tens of microvolts from the one before. Every pass now spans two steps of the pass before,
  from one of those steps below the last low level, and the search gives +0.005 mV at ss_cold.
- In the same run the planted switches_default_size was not caught. One of its 30 samples lay
  beyond the offset bench's ±27.5 mV first pass and gave no value, and signoff counts a fault as
  caught only where the row goes from pass to fail. The first pass now spans ±42.5 mV.
- The model's parameter decks carried their own copy of the converter's estimated top-plate
  wiring, and kept 40 fF when the converter went to 20 fF with the drawn arrays. The decks now read
  every wire load from spice/adc_analog.spice.
- The DC set with the extracted arrays and the model's new parameter runs took about 17 minutes a
  corner in a loaded run, and the whole CI run 47 minutes. A mismatch sample of the DC set is
  judged on its transistor codes alone, so it no longer runs the model.

Model's tracking term
---------------------

- The model took τ(v) as the lag behind a steady ramp with SAMPLE held high, which leaves out the
  delay from the clock edge to the switch's opening and whatever the opening adds in proportion to
  the slope. On coherent sines at ss_cold the noise-off model read 0.81 dB (near fs/10) and
  1.01 dB (near Nyquist) better than the transistors (``make sines``). τ now comes from the top
  plate held at the real SAMPLE edge on ramps of both slopes, 0.25 to 0.78 ns more than the steady
  ramp's, and the model reads 0.35 and 0.36 dB better on the same transistor codes
  (``make sines-model``).
- The first sampling-edge deck drove all ten of its samplers from one SAMPLE buffer, so its edge
  was slower than the converter's, where one buffer drives two samplers, and τ read 0.05 to
  0.21 ns low at ss_cold (two scratch runs of the deck). Each level's two copies now share one
  buffer and one wire load, as the P and N samplers do.

Run time
--------

- After the offset bench's 1 ns step, the split arrays decks and the parameter decks run side by
  side, a whole CI run on an idle clean clone took 12 min 12 s and 67.7 CPU minutes, against the
  12 minutes and the converter's 60 CPU minutes aimed at. The ramp row and its planted fault,
  added in the same work, take about 12 of those CPU minutes (358 CPU seconds a run, a
  single `signoff sim` run).
- A larger largest step in the whole-converter decks did not help. The DC set's deck at tt, run
  alone with `.tran 0.5n STOP 0 1n` and `0 2n`, gave the same codes in 119 and 107 s against
  115 s with the 0.5 ns step, because the clock edges and the error control set the steps. The
  step was left as it was, and the run time stays listed.
