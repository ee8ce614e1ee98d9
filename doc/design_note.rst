Design note
===========

miniwakeadc samples each input on the top plate of a binary MIM array and searches the code with
conventional switching. The N array holds the trial code c and the P array its complement, so
together they keep 1023 units at VREF and the comparator sees the sampled common mode through the
whole conversion. With the attenuation α = C_array / (C_array + C_top), the top plates follow

    TOPP - TOPN = (VINP - VINN) - 2 α VREF (c - 512) / 1024

and a trial bit is kept when CMP is high. The register is then the offset-binary code. Full scale
is about ±α VREF. In the clean-clone CI run with the drawn and shielded arrays, the DC set's slope
puts it between ±0.936 VREF (ff_hot) and ±0.963 VREF (ss_cold), which clears the 0.917 at which
±1.1 V would clip. α is 0.957 to 0.972 in that run, and the samplers' gain and the comparator's
code-dependent offset make up the rest (see the model's parameters).

Every analog block is dynamic or passive. The macro has no feedback amplifier and no self-biased
block, so no stability or start-up row applies. The divider is the only block that must settle after
power-down, and the wake-up row covers its start.

Unless a figure names another run, it comes from ``signoff run signoff/miniwakeadc.toml``, the run
that ``make test`` makes. That run simulates the comparator and the arrays from their extracted
layouts (capacitance only) and every other block from its schematic, so a figure of the whole
converter mixes the two.

Comparator
----------

The comparator is the double-tail dynamic comparator with a cross-coupled pMOS control pair on the
first-stage nodes and nMOS switches under the input pair, carried from a 1.2 V 90 nm design to
SKY130 at 1.8 V. The references are "Design of a Double Tail Dynamic Comparator for Low Power and
High Speed Applications" (International Journal of Scientific & Engineering Research, vol. 7, no. 3,
2016), Sections II and III, and "Design and simulation of a low-power regenerative double-tail CMOS
comparator (90 nm GPDK)", Section III.

In evaluation (CKC high) both first-stage nodes FN and FP fall from VDDA at a rate set by the input
pair. The control pair pulls the slower node back up as the faster one falls, and the switch under
the winning device's partner opens, because its gate sits on the node that fell. Once the decision
is clear the losing branch carries no current, and no static current is left in the first stage.
The second stage is a pMOS-tailed latch released by the first-stage nodes through nMOS reset
devices, and a NOR SR latch holds the result while the comparator is in reset.

What changed in the port, and why:

- **Device flavours.** At 0.74 V common mode and ss_cold a standard-Vt input pair gave
  wrong-sign decisions and took 3.4 ns, so the input pair is low Vt. A standard-Vt control pair is
  below threshold near the first-stage balance level (about 0.7 V) at ss_cold, and the first stage
  then stalls, so the control pair is low Vt too. The switches, precharge devices and tail stay
  standard Vt.
- **Input-pair sizing for offset and speed.** The kit's low-Vt nMOS mismatch is 5.46 mV um a
  device, well above the 3.4 mV um of the standard device that the plan assumed (standard pMOS
  5.86, low-Vt pMOS 10.89). The pair is 12/0.75 um, 9 um2 a device, for about 2.6 mV of offset
  sigma by estimate from that coefficient, and its W/L of 16 gives the first-stage current that the
  decision time needs. The control pair (6/0.5) and the switches (4/0.3) add less, because the
  pair's gain divides their share.
- **Tail.** The first-stage fall sets most of the decision time at ss_hot, so the tail is 16/0.15.
  Beyond 8 um it gains little (2.03, 2.00 and 1.98 ns extracted, capacitance only, at ss_hot for
  8, 12 and 16 um on the one-finger cell, in scratch runs of the comparator bench), and the failure
  notes keep the attempts that led here. It is drawn as eight 2 um fingers with gate contacts at
  both ends, so CKC no longer reaches it through a long poly line.
- **Switch placement.** Each switch sits between its input device and the shared tail, with its
  gate on the opposite first-stage node, as in the references. At 1.8 V it has enough overdrive at
  standard Vt, and a length of 0.3 um keeps its share of the offset small.
- **Second stage against first-stage kickback.** In the first cut the second stage decided while
  the first stage was still balanced. The gate-drain coupling of the reset devices then flipped the
  first stage, and its control pair overrode the second stage, which gave wrong-sign decisions at
  ±1.2 mV. The reset devices are now low Vt and 2 um wide, and the latch pMOS are weak (1 um), so
  the outputs stay held until one first-stage node has fallen well below the balance point. A
  control pair of 4/0.5 um brought the same failure back at ss_cold, and so did 4.2/0.35 um, so it
  stays 6/0.5 um. The second-stage tail is 2 um, which took the decision at ss_hot from 1.99 to
  1.83 ns (extracted, capacitance only) while every ±0.02 mV decision kept its sign.
- **Kickback to the arrays.** The comparator bench drives each input through 1 kOhm into about 4 pF
  of MIM. There the largest move of INP - INN within 5 ns of a decision is 7.6 mV at tt and 10.7 mV
  at ff_hot (extracted, capacitance only), most of which the source takes back. What counts is what
  a decision leaves on the floating top plates, which the kickback bench measures (below).
- **Common mode.** The arrays keep the sampled common mode through the conversion. The wake bench
  reads it on the top plates at the end of the first sampling phase after release: 0.877 V at tt,
  0.791 V at ss_cold and ss_hot, and 0.963 V at ff_hot. The comparator bench tests down to
  (VDDA - 0.04 V)/2 - 50 mV, 0.74 V at 1.62 V, and up to VDDA/2 + 50 mV. The low end is the slower
  one at every corner.

The decision time runs from CKC at half supply until both latch outputs have crossed half supply,
and the comparator's Q drives the D input of a kit flip-flop. The energy is the charge drawn from
VDDA over one clock cycle (one decision and its reset) times VDDA. The extracted figures
(capacitance only) come from ``signoff run signoff/comparator.toml``, which simulates the
comparator's extracted layout alone, and the offset from ``signoff sim signoff/miniwakeadc.toml
offset --corner tt --samples 30`` on the same extraction. The schematic figures come from
``signoff sim signoff/miniwakeadc.toml comparator --schematic`` on the same sizes.

.. list-table:: Comparator figures (comparator and offset benches)
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Decision time at ±1.2 mV, worst common mode (ns)
     - extracted, capacitance only
     - 1.23
     - 1.57
     - 1.83
     - 1.10
   * - Decision time at ±1.2 mV, worst common mode (ns)
     - schematic
     - 0.92
     - 1.06
     - 1.34
     - 0.85
   * - Offset sigma, 30 fixed-seed samples (mV)
     - extracted, capacitance only
     - 3.45
     -
     -
     -
   * - Common modes tested (V)
     -
     - 0.83, 0.95
     - 0.74, 0.86
     - 0.74, 0.86
     - 0.92, 1.04
   * - Supply current at 10 decisions a microsecond (uA)
     - extracted, capacitance only
     - 4.7
     - 3.0
     - 4.3
     - 6.8
   * - Energy of one decision and reset from VDDA (fJ)
     - extracted, capacitance only
     - 852
     - 491
     - 689
     - 1341

The extracted decision time (capacitance only) meets the 2 ns stretch goal at every locked corner,
by 0.17 ns at ss_hot, and misses the design aim of 1.8 ns there by 0.03 ns (see the failure notes).
The offset figure draws the same fixed seeds as every earlier run, but on another extracted netlist,
so a change against an earlier cell is one more sample of the spread rather than a gain or a loss
from the layout. The 30 offsets lie between -7.05 and 7.95 mV. Decisions keep their sign at ±0.02 mV
at tt, ss_cold, ss_hot and ff_hot on the extracted cell (capacitance only), in scratch runs of the
comparator bench with its input set to ±0.02 mV, so the comparator's own systematic offset is below
0.02 mV. That bench holds the extracted comparator alone between ideal sources, with no sampler or
array. In the converter the offset at mid-scale is the model's offset_array, which is measured on
a copy of the whole analog path (see the model's parameters), and the DC set reads an offset of
-0.07 to -0.21 LSB. The input pair's gate capacitance, about 73 fF at most from the oxide, is a large share of
the 150 fF top-plate budget. The comparator's noise is estimated from .noise for the model (see the
model's parameters below).

Offset bench step
~~~~~~~~~~~~~~~~~

The offset bench reads one decision a cycle and no edge, so its transient takes a 1 ns largest
step (``tran 50p TSTOP 0 1n``), as the model's code-offset search already did, and the model's own
offset staircase does the same. Before the change the bench forced a 50 ps step. Both steps ran the
30 fixed-seed samples at tt (``signoff sim signoff/miniwakeadc.toml offset --corner tt --samples 30
-j 3``) on the drawn cell and on copies of the project with each planted comparator fault applied
and rebuilt (``make netlists layout``), extracted with capacitance only. The offsets in mV:

.. csv-table:: Offset of each sample with a 50 ps and a 1 ns largest step (mV)
   :header: "Sample", "Drawn, 50 ps", "Drawn, 1 ns", "Pair at minimum length, 50 ps", "Pair at minimum length, 1 ns", "Switches at default size, 50 ps", "Switches at default size, 1 ns"

   1, 1.25, 1.25, 1.65, 1.65, 20.65, 20.55
   2, 2.35, 2.35, -4.55, -4.55, 19.05, 19.05
   3, 3.35, 3.35, 9.55, 9.55, 5.05, 5.05
   4, 0.15, 0.15, 5.15, 5.15, 13.95, 13.95
   5, 1.05, 1.05, 2.55, 2.55, -4.65, -4.65
   6, 3.45, 3.45, 0.15, 0.15, 8.05, 8.05
   7, -1.15, -1.15, -0.15, -0.15, -11.55, -11.55
   8, -0.95, -0.95, -2.35, -2.35, -29.75, -29.65
   9, 3.85, 3.85, -0.75, -0.75, -2.55, -2.55
   10, 0.35, 0.35, -0.15, -0.15, 3.85, 3.85
   11, 1.15, 1.15, 16.85, 16.85, 8.55, 8.55
   12, -7.05, -7.05, -13.45, -13.45, 5.95, 5.95
   13, 6.15, 6.15, 3.45, 3.45, -13.55, -13.55
   14, -2.85, -2.85, -4.15, -4.25, -12.85, -12.85
   15, -1.15, -1.15, 2.05, 2.05, -2.45, -2.45
   16, -0.75, -0.75, 1.65, 1.65, 11.75, 11.75
   17, -2.85, -2.85, 17.05, 17.05, -10.55, -10.55
   18, 1.65, 1.65, -7.55, -7.55, 12.55, 12.55
   19, -0.75, -0.75, 2.65, 2.65, -14.55, -14.55
   20, 6.35, 6.35, 3.05, 3.05, -5.75, -5.75
   21, 0.45, 0.45, -6.05, -6.05, 12.85, 12.85
   22, -0.25, -0.25, -1.75, -1.75, 7.85, 7.85
   23, 0.95, 0.95, -5.35, -5.35, -6.25, -6.25
   24, -6.45, -6.45, -9.05, -9.15, 15.85, 15.85
   25, 7.95, 7.95, -2.15, -2.15, 4.25, 4.25
   26, -3.65, -3.65, -1.75, -1.75, 0.15, 0.15
   27, -2.75, -2.75, -16.25, -16.25, 0.15, 0.15
   28, 4.75, 4.75, -2.75, -2.75, -7.65, -7.65
   29, 2.75, 2.75, 6.85, 6.85, -9.15, -9.15
   30, 0.75, 0.75, -4.15, -4.15, 6.75, 6.75

On the drawn cell every sample gives the same offset. With each fault two samples move by one
0.1 mV step of the last pass (samples 14 and 24 with the input pair at minimum length, 1 and 8 with
the switches at default size), and no other sample moves. Both faults stay far above the 6 mV
limit, so both are still caught.

.. list-table:: Offset sigma and run time of the 30 samples (three ngspice runs at a time)
   :header-rows: 1

   * - Comparator
     - Sigma, 50 ps (mV)
     - Sigma, 1 ns (mV)
     - CPU a sample, 50 ps (s)
     - CPU a sample, 1 ns (s)
     - Wall time of 30, 50 ps
     - Wall time of 30, 1 ns
   * - drawn
     - 3.4527
     - 3.4527
     - 26.1
     - 6.0
     - 4 min 26 s
     - 1 min 4 s
   * - input pair at minimum length
     - 7.2140
     - 7.2201
     - 27.7
     - 5.5
     - 4 min 46 s
     - 57 s
   * - switches at default size
     - 11.6721
     - 11.6573
     - 27.1
     - 5.1
     - 4 min 40 s
     - 54 s

The CPU time is user and system time of the whole run over 30. The machine was shared with other
simulations throughout, so the wall times are those of a loaded machine.

Skew corners and wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The skew corners (fast nMOS with slow pMOS, fs, and the reverse, sf) at 1.62 V sit in
``crossings/crossings.toml`` with the other crossings, and ``make crossings`` runs them. Fast nMOS
with slow pMOS is the slowest case, because the weak second-stage pMOS must pull OP or ON up
against the low-Vt reset nMOS. ``make comparator-rc`` (outside CI) runs the comparator bench at
ss_hot and fs_hot on an extraction with wire resistance (``crossings/comparator_rc.toml``).

.. list-table:: Comparator at the skew corners and with wire resistance (comparator bench)
   :header-rows: 1

   * - Figure
     - Source
     - ss_hot
     - fs_hot
     - fs_cold
     - sf_hot
     - sf_cold
   * - Decision time (ns)
     - extracted, capacitance only
     - 1.83
     - 2.00
     - 1.66
     - 1.54
     - 1.42
   * - Decision time (ns)
     - extracted with wire resistance
     - 1.96
     - 2.16
     -
     -
     -
   * - Energy of one decision and reset (fJ)
     - extracted, capacitance only
     - 689
     - 934
     - 656
     - 662
     - 483

The capacitance-only figures at the skew corners come from ``make crossings``, and those with wire
resistance from ``make comparator-rc``. At fs_hot the decision takes 2.0035 ns (capacitance
only), 0.004 ns over the design aim of 2 ns and inside the specification's 4 ns. Resistance adds
0.13 ns at ss_hot and 0.16 ns at fs_hot, against 0.15 and 0.17 ns on the one-finger cell of the
release (1.98 and 2.13 ns at ss_hot, 2.11 and 2.28 ns at fs_hot).

Kickback on the floating top plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kickback bench (``bench/kickback.sp``) samples ±1.2 mV and ±50 mV at VDDA/2 through the two
samplers onto 1024 unit MIM cells a side, with the converter's 40 fF wiring estimate, and the
comparator then makes six decisions on the floating plates. The difference left 5 ns before each
following CKC rise, against the difference sampled, is read from ``signoff sim
signoff/miniwakeadc.toml kickback`` on the extracted comparator (capacitance only), taken on the
one-finger cell of the release:

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue (mV)
     - Residue (LSB)
     - Common-mode step of the first decision (mV)
   * - tt
     - 0.060
     - 0.026
     - -0.30
   * - ss_cold
     - 0.043
     - 0.018
     - -0.17
   * - ss_hot
     - 0.051
     - 0.022
     - -0.30
   * - ff_hot
     - 0.080
     - 0.034
     - -0.46

The residue comes from the first decision of a frame and always shrinks the difference. Later
decisions move the difference and the common mode by about 1 uV. At ±1.2 mV the residue is below
0.004 mV, which is at the simulator's tolerance.

This bench holds its bottom plates at ground, so it cannot see the larger effect of the kick in
the converter. Each CKC rise kicks both top plates in common mode, and through the array
capacitors the kick reaches the bottom plates. The pMOS drivers hold the plates at VREF less
firmly than the nMOS drivers hold those at ground, and the two arrays hold complementary codes, so
the kick becomes a differential step inside the integration window that grows with the trial
code. It acts as a decision offset of up to about 9 mV (4 LSB) at the ends of the range, and the
model carries it as a code-dependent offset (see the model's parameters below).

Comparator layout
~~~~~~~~~~~~~~~~~

``layout/comparator.tcl`` draws the cell in Magic from the kit's device generators and wires it on
metal 1 to metal 3. The rows are, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row (centre height)
     - Devices, left to right, with centre x
     - Notes
   * - Tail and switches (3.30 um)
     - MS1 -3.00, MT1 0, MS2 3.00
     - the tail is eight 2 um fingers with gate bars above and below, both on CKC
   * - Lower pair row (9.00 um)
     - dummy, M1A -1.535, M2A 1.535, dummy
     - each half two 3 um fingers with the drain strip in the middle
   * - Upper pair row (13.30 um)
     - dummy, M2B -1.535, M1B 1.535, dummy
     - as the lower row
   * - Precharge and control pair (19.62 um)
     - MIPA, MP1 -3.40, MC2 -2.20, MC1 2.20, MP2 3.40, MIPB
     - one finger a device
   * - VDDA rail
     -
     -
   * - Second stage and NOR pMOS (25.22 um)
     - MQ2, MQ1, ML2 -2.60, MT2A -0.50, MT2B 0.50, ML1 2.60, MB1, MB2
     - one finger a device
   * - Reset, latch and NOR nMOS (31.22 um)
     - MQ4, MQ3, ML4 -2.60, MR2 -1.55, MINA, MINB, MR1 1.55, ML3 2.60, MB3, MB4
     - one finger a device

The centroids of the matched devices, in x from the cell's axis and in height from its bottom,
are:

.. list-table::
   :header-rows: 1

   * - Pair
     - Arrangement
     - Centroids (um)
     - Current directions
   * - M1, M2 (input)
     - cross-quad of two-finger halves, dummies at both ends of both rows
     - both at (0, 11.15)
     - matched, each finger pair carries its current both ways
   * - MT1 (tail)
     - one eight-finger device on the axis
     - (0, 3.30)
     -
   * - MS1, MS2 (switches)
     - mirrored single devices
     - (-3.00, 3.30), (3.00, 3.30)
     - opposite
   * - MC1, MC2 (control pair)
     - mirrored single devices
     - (2.20, 19.62), (-2.20, 19.62)
     - opposite
   * - MR1, MR2 (reset)
     - mirrored single devices
     - (1.55, 31.22), (-1.55, 31.22)
     - opposite
   * - ML1, ML2 and ML3, ML4 (latch)
     - mirrored single devices
     - (±2.60, 25.22) and (±2.60, 31.22)
     - opposite

The switches, the control pair and the reset and latch pairs are still drawn as mirrored single
devices, so a gradient across the cell or a source-drain asymmetry reaches them unmatched, and
random-mismatch runs cannot show it.

Every row is symmetric about the vertical axis with FN and FP, SN1 and SN2, OP and ON exchanged,
but the cell is not a mirror image as a whole. The two inputs cross over the bottom VSS rail on
tracks at different heights, and in the output channel Q and QB cross on tracks with different
neighbours (Q beside the CKB track, QB beside the CKC track). Mirror nets that cross the axis do so
between tracks of one net over a row that looks the same at both track heights, and every column
that meets a crossing runs on past both tracks. This is needed because Magic couples a wire to its
nearest neighbour on the same layer up to 8 um away, and an FN-to-CKC difference of 0.1 fF gives
about 2 mV of offset. The extracted coupling (``signoff run signoff/comparator.toml``, capacitance
only) between each mirror pair and the nets around it is:

.. list-table::
   :header-rows: 1

   * - Nets
     - Wiring (fF)
     - Between them (aF)
     - To VSS (aF)
     - To VDDA (aF)
     - To CKC (aF)
     - To CKB (aF)
   * - FN, FP
     - 12.97, 12.97
     - 1168
     - 1908, 1908
     - 2640, 2642
     - 1303, 1303
     - 725, 725
   * - SN1, SN2
     - 9.20, 9.20
     - 1256
     - 3701, 3701
     - 9, 9
     - 208, 209
     - 0, 0
   * - INP, INN
     - 11.05, 10.76
     - 2196
     - 3316, 3023
     - 93, 93
     - 612, 611
     - 0, 0
   * - OP, ON
     - 6.49, 6.50
     - 1328
     - 1820, 1821
     - 605, 604
     - 92, 93
     - 133, 131
   * - Q, QB
     - 5.85, 5.96
     - 501
     - 2434, 2502
     - 388, 302
     - 90, 270
     - 186, 33

All seven ports are labelled on metal in the top cell. The cell is 13.68 um x 33.52 um (458 um2).
Its extracted wiring capacitance (capacitance only) is 110 fF in all.
``signoff run signoff/comparator.toml`` holds the drawn cell alone to Magic's and KLayout's DRC,
LVS against the schematic and the 4 ns decision time at the four corners, and plants a missing
drain via in M1B, which LVS must catch. A plot of the cell is in ``doc/comparator_layout.png``
(``make layout-png``).

Sampler
-------

Each input is sampled on its array's top plate by a CMOS transmission gate, closed while SAMPLE is
high. A local inverter on VDDA drives the pMOS gate.

- Both switch devices are low Vt (nMOS 12/0.15 with two fingers, pMOS 24/0.35 with four). At
  1.62 V and -40 C a standard-Vt pair is below threshold near a 0.9 V input, and a 10/20 gate
  measured about 80 kOhm there.
- The size is set by the spread of the time constant over the input range, which shapes the
  tracking error that the model must carry, more than by its worst value.
- With SAMPLE low the nMOS gate sits at VSS and the pMOS gate at VDDA, so neither device turns on
  for any input between the rails, power-down included.

The sampler block bench (``make blocks``, schematic) gives the time constant with the 1 kOhm source
and the array:

.. list-table::
   :header-rows: 1

   * - Corner
     - At VDDA/2 - 0.55 V (ns)
     - At VDDA/2 (ns)
     - At VDDA/2 + 0.55 V (ns)
     - At 0.90 V (ns)
     - Spread (ns)
   * - tt
     - 4.15
     - 4.61
     - 4.82
     - 4.61
     - 0.47
   * - ss_cold
     - 5.12
     - 8.52
     - 6.12
     - 9.75
     - 3.39
   * - ss_hot
     - 5.41
     - 6.96
     - 6.44
     - 7.64
     - 1.55
   * - ff_hot
     - 3.26
     - 3.44
     - 3.73
     - 3.40
     - 0.29

The budgets are 30 ns at the weakest input and 5 ns of spread. At 375 ns the sampling error is
below the simulator's resolution at every corner, so the bench cannot show a margin there and the
time constant is the figure to watch.

Capacitor arrays
----------------

A side holds 1023 units of cap_mim_m3_1, 1.2 um x 1.2 um, in binary groups, and one dummy unit on
VSS. The kit's c0 terminal (capm) is the top plate and sits on TOP. Every unit is its own instance,
written out by ``tools/gen_cdac.tcl``.

- Each group has one inverter between VREF and VSS. The drivers are standard Vt, binary-scaled
  from 16/4 um at the MSB down to minimum width. The pMOS body sits on VREF because the cell has
  no VDDA port, and a high drive line at the 1.8 V logic level holds that pMOS firmly off.
- A bottom plate sits at VREF when its drive line is low. The N array holds the trial code and the
  P array its complement, so DN is the inverted code and DP the code itself.
- The arrays are drawn (see below), and every bench of the converter simulates them from their
  extracted layout. The converter netlist adds 20 fF on each top plate for the wiring between
  blocks, which stays an estimate until the macro is drawn.

The cdac block bench (``make blocks``) measures one side's capacitance, the MSB step with every
other bit low, and the first real step of a conversion, where bit 9 is reset as bit 8 is set. Its
top plates float with 100 fF of estimated load. The MSB's top plate undershoots while the other
plates are pulled back, so its time constant is fitted to the tail alone, from 1 mV to 0.1 mV short
of the final level. At ss_cold that window lies 11.9 to 15.2 ns after the edge. A fit from 1 to
3 ns, inside the undershoot's recovery, had given 3.53 ns there on the cell before the shield. In the first real step bit 8's
plates fall faster than bit 9's rise, so the top plate first swings away from its final level. The
figures below come from ``signoff sim signoff/miniwakeadc.toml cdac_block --corner tt,ss_cold,ff_hot``
(extracted, capacitance only, with the shield) and the same with ``--schematic``, both outside CI:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - One side, schematic (pF)
     - 3.73
     - 4.77
     - 2.87
   * - One side, extracted (pF)
     - 4.05
     - 5.08
     - 3.19
   * - MSB tail time constant, schematic (ns)
     - 0.68
     - 1.18
     - 0.45
   * - MSB tail time constant, extracted (ns)
     - 0.86
     - 1.44
     - 0.59
   * - MSB residue at T/2 - 3 ns, extracted (mV)
     - 0.005
     - 0.004
     - 0.006
   * - First real step, top plate's swing the wrong way, extracted (V)
     - 0.11
     - 0.37
     - 0.05
   * - First real step, top plate's swing the wrong way, schematic (V)
     - 0.26
     - 0.54
     - 0.21
   * - First real step, residue at T/2 - 3 ns, extracted (mV)
     - 0.003
     - 0.002
     - 0.003

The extracted side is 0.31 pF larger than the schematic. Of that, 236 fF is wiring between the top
plate and the bottom plates, which switches with its bit, and 79 fF is the top plate's wiring to
VSS and the substrate (see below). The residues are the drift of the bench's 10 GOhm bias
resistors, not settling. At ss_cold the extracted MSB time constant of 1.44 ns meets the plan's
3.5 ns budget, and both steps settle far inside the 0.59 mV of residue allowed at T/2 - 3 ns.

Array layout
~~~~~~~~~~~~

``layout/cdac.tcl`` draws one side in Magic. P and N are the same cell, mirrored about the
comparator's axis in the macro. The kit's MIM generator raises any side under 2.0 um to 2.0 um, so
the script paints its own unit: a 1.2 um x 1.2 um capm square with one 0.4 um contact to a 0.5 um
metal4 strap, on a metal3 plate that encloses it by 0.14 um. LVS holds every unit at
W = L = 1.2 um.

.. image:: cdac_layout.png
   :width: 480px

The plot (``make layout-png``) has the ring and the 32 columns at the top, the bit buses under
them and the driver row at the bottom edge. The metal1 shield fills the field between the columns
and across the wide row gaps.

The pitch follows from the rules that a pair of tiles must pass:

.. list-table::
   :header-rows: 1

   * - Neighbour
     - Pitch (um)
     - Set by
   * - Same plate (along a column)
     - 2.04
     - capm spacing of 0.84 um
   * - Separate plates (across columns, and the ring)
     - 2.68
     - 1.2 um between plates, and Magic's 1.34 um from capm to other metal3
   * - Separate plates in one column
     - 3.0
     - as above, with 0.44 um more metal3 below the upper plate for its via2

The 1024 places form a 32 x 32 grid inside a ring of 132 dummy units with both plates on VSS.

- Bits 9 to 6 take whole columns in pairs that mirror about the centre, interleaved from the edge
  in (9 8 9 7 9 8 9 6 9 8 9 7 9 8 9, then the mirror image).
- The two centre columns hold bit 5 and bits 4 to 0 with the dummy unit. Each group has a mirror
  group through the centre in the other column, and bit 0 and the dummy unit sit beside the
  centre. Every bit from 9 to 1 therefore has its centroid at the centre, and the script stops
  if a count or a centroid is wrong.
- A plate breaks at every wide row gap, in the whole columns too, so that a unit's plate edges
  depend on its row and not on its column. The pieces differ in length, though. Rows 14 to 17 are
  single-unit pieces in every column, and bits 0 and 1 sit only there, so each of their units has
  a plate edge above and below it, while most units of the larger bits lie inside longer pieces.
  Each piece drops through its own via2 to its bit's metal2 line, and the lines run down to one
  metal3 bus a bit under the ring.
- The top plate is the metal4 straps over the columns, joined by a bar above and below the array.
  Along each piece the strap lies over its own metal3 plate.
- A metal1 shield on VSS lies under every part of the straps and bars that is not over a plate: a
  band under each bar and each wide row gap from ring to ring, and a stripe between each pair of
  columns, each reaching 0.3 um under the plates beside it. The bands meet the ring's metal3
  through via1 and via2 at both ends. Metal2 carries the plates' lines and couples more to the
  straps, so it is not used for the shield.
- The drivers sit in one row under the buses, each finger a kit device with the schematic's
  length and W divided by its finger count, pMOS over a VREF rail on an n-tap and nMOS over a VSS
  rail. Every port is labelled on metal in the top cell (TOP on metal4, D[9:0] on metal3 at the
  bottom edge, VREF and VSS on their metal1 rails).

The cell is 91.88 um x 102.03 um (9,375 um2), of which the array with its ring is 91.88 um x
78.72 um. The two sides take 18,750 um2.

The bit-weight bench (``bench/cdac_weights.sp``) starts with every plate at VREF and a floating top
plate, takes one bit at a time to VSS and reads the top plate's step. The LSB is the sum of the ten
steps over 1023, so the weight errors are against the end points and add up to zero. A bit's carry
is every code transition at which it turns on as all lower bits turn off (511 to 512 for bit 9, 255
to 256 and 767 to 768 for bit 8), and its DNL is the bit's own error less the sum of the lower
bits' errors. Every code transition is one bit's carry. The figures come from ``signoff run
signoff/cdac.toml`` (extraction, capacitance only, with the shield), outside CI:

.. list-table::
   :header-rows: 1

   * - Bit
     - Weight error, tt (LSB)
     - Weight error, ss_cold and ss_hot (LSB)
     - Weight error, ff_hot (LSB)
     - Carry DNL, tt (LSB)
     - Carry DNL, ss_cold and ss_hot (LSB)
     - Carry DNL, ff_hot (LSB)
   * - 9
     - -0.112
     - -0.089
     - -0.143
     - -0.224
     - -0.178
     - -0.286
   * - 8
     - +0.033
     - +0.026
     - +0.042
     - -0.047
     - -0.037
     - -0.060
   * - 7
     - +0.016
     - +0.013
     - +0.021
     - -0.047
     - -0.037
     - -0.060
   * - 6
     - +0.008
     - +0.006
     - +0.010
     - -0.047
     - -0.037
     - -0.060
   * - 5
     - -0.005
     - -0.004
     - -0.006
     - -0.065
     - -0.052
     - -0.083
   * - 4
     - +0.040
     - +0.032
     - +0.051
     - +0.021
     - +0.016
     - +0.026
   * - 3
     - -0.008
     - -0.006
     - -0.010
     - -0.035
     - -0.028
     - -0.045
   * - 2
     - +0.008
     - +0.006
     - +0.010
     - -0.011
     - -0.009
     - -0.015
   * - 1
     - +0.014
     - +0.011
     - +0.018
     - +0.009
     - +0.007
     - +0.011
   * - 0
     - +0.005
     - +0.004
     - +0.007
     - +0.005
     - +0.004
     - +0.007

The row carry_dnl holds the worst carry to 0.5 LSB. Bit 9's error is minus the sum of the others,
so its carry is twice that error, and it is the worst at every corner (-0.286 LSB at ff_hot). A
row on the worst bit's error alone at the same 0.5 LSB would admit a mid-scale DNL of -1 LSB, a
missing code. Every bit is within the plan's 0.25 LSB of binary, the worst being bit 9 at 0.143 LSB
at ff_hot. Bit 9 holds both outer columns, whose top plates see the VSS ring on one side where
every other column sees another bit's plate. The shield left every weight at tt, and the worst bit
at every corner, unchanged to the fourth decimal.

The planted fault of the configuration widens the metal4 straps over the two centre columns to the
plates under them, which adds to the weights of bits 5 to 0. Against the end-point LSB every larger
bit then reads short, and the worst carry reads 1.016 LSB at tt, 0.806 LSB at ss_cold and ss_hot
and 1.298 LSB at ff_hot, each a mid-scale DNL below -0.8 LSB. Held to the worst bit's error
instead, the same fault would pass at ss_cold and ss_hot (0.403 LSB).

The extracted wiring from TOP to every net but the bottom plates is 78.93 fF, against the array's
budget of 85 fF. Of it, 2.07 fF goes to the substrate and the rest to the shield and the ring on
VSS. Magic joins the substrate to VSS through the tap rail, so the netlist gives one figure for
both. The bench's post script therefore extracts the same layout once more with the substrate
contacts erased, reads TOP's capacitance to the substrate alone, and checks that it and TOP's
capacitance to VSS add up to the netlist's figure. Before the shield the top plate had 53.6 fF,
of which a scratch extraction of the unshielded layout, its substrate contacts erased in the same
way, gives 30.8 fF to the substrate, through the straps and bars over bare field, and 22.8 fF to
conductors on VSS. Bands under the gaps and bars alone left 19.8 fF to the substrate (scratch extraction), mostly
the straps' fringe over the field between the columns, so the stripes were added. P and N
are one cell, so they carry the same figures. ``signoff run signoff/cdac.toml`` holds the cell
alone to Magic's and KLayout's DRC, LVS against the schematic, and the carry_dnl row at the four
corners.

In the converter, the extracted arrays replace the schematic ones and the top plates' estimate
falls from 40 fF to the 20 fF of wiring between blocks. The DC set (``signoff sim
signoff/miniwakeadc.toml dcset --corner tt --samples 0``, and the same at ff_hot, ss_cold and
ss_hot) gives:

.. list-table::
   :header-rows: 1

   * - Arrays, corner
     - α
     - Gain error (%)
     - Worst fit error (LSB)
     - End codes
   * - schematic, tt
     - 0.9791
     - +4.10
     - 0.71
     - 23, 1000
   * - extracted, tt
     - 0.9675
     - +4.65
     - 0.43
     - 20, 1002
   * - extracted, ss_cold
     - 0.9739
     - +3.48
     - 0.61
     - 25, 997
   * - extracted, ss_hot
     - 0.9738
     - +3.35
     - 0.39
     - 26, 996
   * - extracted, ff_hot
     - 0.9592
     - +6.11
     - 0.57
     - 14, 1009

At ff_hot the end codes stay 13 codes inside 1 and 1022, and the project's rows dc_end_code_low
and dc_end_code_high hold them there. The α column is the model's parameter run in the same bench,
whose decks then still added the old 40 fF to each top plate, so it read about 0.5% below the
converter's and model_agreement read 1.29 to 1.71 LSB, over its 1 LSB limit. The decks now take
every wire load from spice/adc_analog.spice. In the clean-clone CI run of the landing before the
shield, with the comparator as drawn now, α was 0.9717, 0.9772, 0.9771 and 0.9644 at tt, ss_cold,
ss_hot and ff_hot.

The shield adds 25.3 fF to each top plate. In the clean-clone CI run with it, α is 0.9657, 0.9724,
0.9723 and 0.9568 at tt, ss_cold, ss_hot and ff_hot, the gain error +5.22%, +3.83%, +3.87% and
+6.88%, the worst fit error 0.68, 0.43, 0.29 and 0.43 LSB, and the end codes at ff_hot 10 and 1013,
so dc_end_code_low and dc_end_code_high hold with 9 codes to spare.

Common-mode divider
-------------------

Two strings of four res_high_po_0p35 segments, each 10.3 um long and about 45 kOhm a string, run
from a pMOS header on VDDA to VSS, with VCM at their midpoint and about 1 pF of MIM on it. The
header is an 8/0.15 high-Vt pMOS, driven from PD through two inverters on VDDA.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCM (V)
     - Header drop (mV)
     - Divider current (uA)
     - Time constant from PD release, 2 pF outside (ns)
     - Current in power-down (nA)
   * - tt
     - 0.895
     - 11.0
     - 19.9
     - 68.3
     - 0.022
   * - ss_cold
     - 0.804
     - 11.7
     - 16.7
     - 76.6
     - 0.006
   * - ss_hot
     - 0.805
     - 10.7
     - 15.8
     - 81.0
     - 0.058
   * - ff_hot
     - 0.982
     - 15.6
     - 24.1
     - 59.8
     - 3.75

The figures come from the cmdiv block bench (``make blocks``, schematic). The header drops less
than the 20 to 40 mV that the plan allowed, so VCM stays nearer VDDA/2 and the comparator bench's
low common mode of 0.74 V at ss_cold is conservative.

SAR logic
---------

The logic is clocked on the rising edge of CLK (T = 62.5 ns), and a conversion takes 16 cycles.
We name each edge by the phase that it starts.

- Edge 15 returns the trial code to mid-scale (c = 512) and raises SAMPLE. If the frame sampled,
  it also loads DOUT and gives a one-cycle EOC.
- SAMPLE falls at edge 5, after 6 T, and the comparator enable rises. CKC is the inverted clock
  gated by the registered enable, so it rises at 5.5 + k and bit 9 - k is decided in the low half
  of the cycle.
- At edge 6 + k the logic keeps bit 9 - k when CMP is high and sets trial bit 8 - k. Edge 15 reads
  bit 0 and drops the enable.

PD and RST_N both set a two-flop synchroniser asynchronously, and its output clears the frame
state without a clock. This is needed because a sleeping host may stop CLK before the next edge,
and a synchronous clear would then resume the old frame after waking and report a stale code.
While asleep, SAMPLE, CKC and EOC are low, DP and DN hold the sampling state, and DOUT keeps its
last value. Release is synchronous. The frame starts sampling on the third edge after PD falls,
and its EOC comes on the 19th edge, about 1.19 us after release. A frame that PD cuts never gives
an EOC.

In the whole-converter benches the RTL runs in ngspice through d_cosim and Icarus. Its outputs
leave through bridges with 200 ps edges, and every line that reaches an analog block passes a kit
cell on VDDD as transistors: CKC and SAMPLE a sky130_fd_sc_hd__buf_4, each array drive line a
sky130_fd_sc_hd__buf_2, so that the array drivers see a real gate's edge. CMP is loaded by the D
input of a kit flip-flop.

Whole converter
---------------

The converter netlist (spice/adc_analog.spice) joins two samplers, two arrays, the comparator and
the divider, and adds estimated wiring between the blocks: 20 fF on each top plate, 20 fF on
SAMPLE and CKC, 30 fF on VCM. The benches feed it as the architecture asks. The supplies and VREF come through 1 Ohm, the
clock has 200 ps edges, and the input driver is single-supply. Its common mode follows VCM, it
loads VCM with 2 pF, its outputs are clamped between VSS and VDDA, and it feeds each input through
1 kOhm.

- **DC set.** Seven inputs from -1.1 V to +1.1 V, one conversion each after one that is discarded.
  The worst distance from the best-fit line is 0.68 LSB (tt), 0.43 LSB (ss_cold), 0.29 LSB
  (ss_hot) and 0.43 LSB (ff_hot), with the comparator and the arrays extracted (capacitance only).
  The gain error is +3.8% to +6.9%, which is the array attenuation and the samplers' gain, and the
  offset -0.07 to -0.21 LSB. The end codes are 10 and 1013 at ff_hot, where the arrays are
  smallest. With the arrays as schematics and 40 fF of estimated wiring on each top plate (release
  2a80e62), the gain error was +2.8% to +5.5% and the end codes at ff_hot 17 and 1006. The drawn
  arrays carry 78.9 fF of their own top-plate wiring with the shield (capacitance only) and 20 fF
  stays estimated for the wiring between blocks, so the top plate carries more than before and α
  is lower.
- **Wake-up.** The converter runs one frame, PD rises in the middle of a conversion and is held for
  1.75 us, long enough for VCM to fall to ground, and then PD is released 4 ns after a clock edge
  with +0.9 V at the input. The first conversion after release is already within 3 LSB of the third
  at every corner, so the wake-up time is that of the first EOC, 1.18 us.
- **Power-down.** With ±1.1 V held at the input the analog supplies draw 0.151 uA at ff_hot. No
  input or top plate goes below -0.001 V once the first sample has been taken.
- **Active current.** 29.3 uA at tt, of which the divider takes about 20 uA.

These figures come from ``signoff run signoff/miniwakeadc.toml`` in the clean-clone CI run.

The co-simulated logic has no outputs at the operating point, so every drive line starts low there.
The power-down and wake benches therefore start with the converter active, and the lowest input
voltage is counted from the end of the first sampling phase.

DC set under mismatch
~~~~~~~~~~~~~~~~~~~~~

The row dc_linearity_mismatch converts the DC set at tt with fixed-seed mismatch on every device
of the converter, seeds 1 to 5, with the comparator and the arrays extracted (capacitance only).
The kit draws each MIM unit on its own (2.4% a unit, see the model's records below), so the
arrays, samplers and comparator all carry their own mismatch. Every sample meets the 3 LSB limit.
A mismatch sample is judged on its transistor codes alone and does not run the model.

.. list-table::
   :header-rows: 1

   * - Sample
     - Worst error (LSB)
     - Gain error (%)
     - Offset (LSB)
     - Codes at ±1.1 V
   * - no mismatch
     - 0.68
     - 5.218
     - -0.21
     - 18, 1005
   * - 1
     - 0.57
     - 5.103
     - -0.50
     - 18, 1004
   * - 2
     - 0.43
     - 5.195
     - 0.07
     - 18, 1005
   * - 3
     - 0.68
     - 5.218
     - 0.21
     - 18, 1005
   * - 4
     - 0.43
     - 5.195
     - -2.07
     - 16, 1003
   * - 5
     - 0.61
     - 5.172
     - 2.64
     - 21, 1008

Across the five samples the offset has a mean of +0.07 LSB and a sigma of 1.70 LSB (-2.07 to
+2.64), close to the comparator's 3.45 mV (1.47 LSB) of offset sigma. The gain error spreads over
0.12% (5.103% to 5.218%), so the units' mismatch moves the slope by about a code over the range.
The table is the clean-clone CI run, with the array's shield drawn.

Crossings
~~~~~~~~~

``make crossings`` (outside CI) runs the comparator and block benches and the DC set at the
crossing corners of ``crossings/crossings.toml``, with the comparator extracted (capacitance
only). Each block bench
was first run at -40 C and 85 C, 1.62 V and 1.98 V on the passive crossings, and every timing or
settling figure was worse at 1.62 V, so the passive crossings are taken at 1.62 V at both
temperatures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ss_cold_hv
     - ss, 1.98 V, -40 C, high
   * - ff_hot_lv
     - ff, 1.62 V, 85 C, low
   * - ss_low_cold, ss_low_hot
     - ss, 1.62 V, -40 C and 85 C, low
   * - ff_high_cold, ff_high_hot
     - ff, 1.62 V, -40 C and 85 C, high
   * - fs_cold, fs_hot
     - fast nMOS and slow pMOS, 1.62 V, -40 C and 85 C, high
   * - sf_cold, sf_hot
     - slow nMOS and fast pMOS, 1.62 V, -40 C and 85 C, high

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
   * - Decision time (ns, 4 at most)
     - 0.95
     - 1.61
     - 1.56
     - 1.83
     - 1.32
     - 1.60
   * - Sampler time constant, weakest input (ns)
     - 5.40
     - 3.91
     - 6.00
     - 4.72
     - 6.46
     - 6.32
   * - Sampler time-constant spread (ns)
     - 0.50
     - 0.43
     - 2.08
     - 0.97
     - 0.73
     - 0.65
   * - Array side (pF)
     - 4.77
     - 2.87
     - 2.87
     - 2.87
     - 4.77
     - 4.77
   * - MSB time constant (ns)
     - 2.84
     - 0.46
     - 1.19
     - 0.57
     - 1.01
     - 0.73
   * - VCM (V)
     - 0.985
     - 0.802
     - 0.802
     - 0.803
     - 0.802
     - 0.804
   * - VCM time constant (ns)
     - 76
     - 60
     - 53
     - 56
     - 82
     - 87
   * - DC set worst error (LSB, 3 at most)
     - 1.00
     - 0.43
     - 0.43
     - 0.43
     - 0.43
     - 0.43
   * - DC set codes at ±1.1 V
     - 21, 1002
     - 19, 1004
     - 20, 1003
     - 21, 1002
     - 27, 996
     - 28, 995

At the skew corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - fs_hot
     - fs_cold
     - sf_hot
     - sf_cold
   * - Decision time (ns, 4 at most)
     - 2.00
     - 1.66
     - 1.54
     - 1.42
   * - Sampler time constant, weakest input (ns)
     - 6.92
     - 7.11
     - 6.70
     - 7.55
   * - Sampler time-constant spread (ns)
     - 1.12
     - 1.70
     - 0.87
     - 1.05
   * - Array side (pF)
     - 4.77
     - 4.77
     - 4.77
     - 4.77
   * - MSB time constant (ns)
     - 0.79
     - 0.93
     - 0.90
     - 3.47
   * - VCM (V)
     - 0.805
     - 0.805
     - 0.805
     - 0.804
   * - VCM time constant (ns)
     - 84
     - 79
     - 84
     - 79
   * - DC set worst error (LSB, 3 at most)
     - 0.43
     - 0.43
     - 0.43
     - 0.57
   * - DC set codes at ±1.1 V
     - 28, 995
     - 28, 995
     - 28, 995
     - 25, 998

The figures come from one run of ``make crossings`` on the drawn comparator with the second-stage
tail of 2 um. The run ended in error. At ss_low_cold and fs_hot the DC set bench converted its
seven levels (the codes above are from its log), but then stopped while it measured the model's
parameters: at ss_low_cold the offset staircase read high from its first level, so the
comparator's offset there lies below the staircase's start, and at fs_hot TOPP - TOPN still moved
by 0.19 mV in the 10 ns before a reading of the arrays bench. The DC and model rows are therefore
not measured at those two corners. Otherwise the only row missed at a crossing is the comparator's
2 ns stretch goal, at fs_hot by 0.004 ns. The array's MSB time constant at sf_cold (3.47 ns) is the largest of every crossing and
close to the 3.5 ns budget of the drawn arrays, because the drivers' nMOS are slow and cold there. The cdac block bench also ran at ss_hot, which ``make blocks`` leaves out:
4.77 pF a side and an MSB time constant of 0.90 ns. These MSB figures come from the earlier fit
between 1 and 3 ns after the edge, inside the undershoot's recovery, which reads high at the slow
corners (see the capacitor arrays), and make crossings has not been run with the tail fit since.
The sampler's settling error at 375 ns is below the simulator's resolution at every crossing.

Real-number model
-----------------

The model (``model/adc_core.sv`` around ``rtl/sar_logic.sv`` itself, joined in
``model/miniwakeadc_model.sv``) follows the converter's equations with real numbers in Icarus.

- **Sampler.** When SAMPLE falls, each top plate holds its input less the tracking error,
  v - τ(v) dv/dt, with τ(v) interpolated between five measured levels. The switches' charge makes
  the held difference Δ g(Δ), where Δ is the tracked input difference and g is an even function
  of Δ, linear in \|Δ\| between six measured levels from 0.1 V to 1.1 V and flat outside them. Each
  plate adds kT/C noise of its own, sqrt(kT / C_top).
- **Arrays.** At each CKC rise the top plates move by α VREF times the bottom-plate steps since
  sampling, each weighted by its group's share of the whole array. The unit counts are read from
  the netlist's cdac. For records the units can be drawn one by one with a fixed seed.
- **Comparator.** It decides on TOPP - TOPN - offset(c) plus Gaussian noise of the larger .noise
  estimate, with offset(c) = offset_array + kick (c - 511.5) / 511.5 and c the N array's trial
  code. CMP changes t0 + τr ln(V1 / \|v\|) after the CKC rise. With a difference of exactly zero
  CMP keeps its previous state, as the transistors do (see the late decisions below).
- **Noise off.** The parameter noise_off drops the comparator noise and kT/C, for comparisons with
  noiseless transistor runs.

Every bench that runs the model measures its parameters itself, at its own corner, with
``bench/model/parameters.tcl`` through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` (comparator
extracted with capacitance only, the rest schematic). No result is shared between benches.
The decks run side by side, at most three ngspice processes at a time and one thread each, and a
deck starts as soon as the results that it needs are in: the code-offset search waits for α and
the gains, the decision-time run for the offset, and both noise runs for the decision-time run. The
DC set and the ramp bench run their transistor conversion in the same pool, first, because it is
the longest run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - How it is measured
   * - α
     - Both samplers take a DC difference from 1 kOhm sources, open, and the code steps to 0 and
       then 1023 with the comparator in reset. α comes from the two held differences.
   * - g(Δ)
     - Twelve copies of the input path (1 kOhm, both samplers, both arrays, the comparator and the
       wiring) sample ±0.1, ±0.3, ±0.5, ±0.7, ±0.9 and ±1.1 V from DC at the sampling code.
       g(Δ) = (held(+Δ) - held(-Δ)) / 2Δ, so the table is the odd part of the held difference.
   * - C_top
     - Charge into one top plate for a 10 mV step, sampler, comparator and wiring included.
   * - τ(v)
     - Ten single-ended copies of the input path (1 kOhm, sampler, array at the sampling code,
       comparator in reset with its flip-flop load, the converter's wiring) track ramps of
       +6.6e5 V/s and -6.6e5 V/s, each pair through one of the levels VDDA/2 - 0.55, -0.275, 0,
       +0.275 and +0.55 V at the same clock edge. SAMPLE falls after that edge as the co-simulated
       logic makes it (bridge and logic delays read from its netlist) through a kit buffer that
       the pair shares, as the P and N samplers share theirs. Each top plate is read 25 ns after
       the edge, before CKC would rise. The held value is v + e - τ dv/dt, so
       τ = (held(-s) - held(+s)) / 2s and the static error e cancels. The model takes v and
       dv/dt at that clock edge, so the delay from the edge to the switch's real opening is part
       of τ.
   * - offset_array, kick
     - On one copy of the converter's analog path, a successive-approximation search of the input
       difference at which the decision flips, with the arrays at codes 32, 512 and 992. Each read
       decision follows another one at the converter's clock, because a decision after a long
       reset sees about 30% more kick. A line through the three offsets gives both terms.
   * - t0, τr, V1
     - The comparator bench's fixture (1 kOhm into 4 pF, CKC through a kit buffer, a flip-flop
       load) at ±10, ±1 and ±0.1 mV about the offset. V1 is 10 mV, and the fit lies within 5 ps of
       every point at tt.
   * - noise (two estimates)
     - ngspice has no periodic noise analysis, so both figures are estimates. FN and FP are held
       by sources at five levels that their common mode passes within a window, with CKC high and
       both inputs at VDDA/2. The input-referred density is the holding sources' noise current
       over the mean transconductance squared, weighted by sinc²(π f T) and integrated from
       1 kHz. The first window T runs from the CKC rise to 90% of the first stage's fall
       (noise_estimate_mv). The second runs on until FN and FP lie 50 mV apart at a 0.1 mV input,
       so it holds the start of regeneration (noise_estimate_regeneration_mv). The model takes
       the larger of the two.

The parameters printed by ``signoff sim signoff/miniwakeadc.toml model --corner CORNER`` at the
four corners (comparator extracted, the rest schematic):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - α
     - 0.97908
     - 0.98336
     - 0.98326
     - 0.97328
   * - g at 0.1, 0.3, 0.5 V
     - 1.01474, 1.01434, 1.01358
     - 1.00294, 1.00408, 1.00500
     - 1.00955, 1.00924, 1.00880
     - 1.02158, 1.02150, 1.02124
   * - g at 0.7, 0.9, 1.1 V
     - 1.01280, 1.01219, 1.01178
     - 1.00558, 1.00596, 1.00622
     - 1.00848, 1.00827, 1.00812
     - 1.02077, 1.02008, 1.01934
   * - C_top (pF)
     - 3.810
     - 4.847
     - 4.847
     - 2.948
   * - τ at VDDA/2 - 0.55, -0.275, 0, +0.275, +0.55 V (ns)
     - 4.17, 4.30, 4.63, 5.17, 4.83
     - 5.28, 5.51, 8.59, 7.19, 6.23
     - 5.47, 5.78, 7.00, 7.23, 6.47
     - 3.25, 3.34, 3.43, 3.70, 3.71
   * - offset_array (mV)
     - 0.195
     - 0.074
     - 0.107
     - 0.110
   * - kick (mV)
     - -8.71
     - -9.59
     - -3.41
     - -7.48
   * - t0 (ns), τr (ps)
     - 0.940, 115
     - 1.183, 171
     - 1.322, 184
     - 0.846, 105
   * - Noise estimate, first window (mV rms, window in ns)
     - 0.427, 0.27
     - 0.291, 0.40
     - 0.448, 0.43
     - 0.535, 0.22
   * - Noise estimate, into regeneration (mV rms, window in ns)
     - 0.552, 0.84
     - 0.506, 1.37
     - 0.551, 1.34
     - 0.500, 0.75

The τ row of that table is the lag behind a steady ramp with SAMPLE held high, which the model
took until the tracking term was measured at the sampling edge. That lag leaves out what the edge
adds in proportion to the slope: the delay from the clock edge through the logic's bridges and the
SAMPLE buffer to the switch's opening, and any slope-dependent charge that the opening switch
leaves. Both figures were printed side by side on the same netlist (comparator and arrays
extracted, capacitance only, before the array's metal1 shield), and the steady-ramp copies were
then dropped from the attenuation deck, so the parameter runs print tau_N_ns from the edge alone:

.. list-table::
   :header-rows: 1

   * - Level
     - ss_cold, edge (ns)
     - ss_cold, steady ramp (ns)
     - ss_hot, edge (ns)
     - ss_hot, steady ramp (ns)
   * - VDDA/2 - 0.55 V
     - 6.175
     - 5.572
     - 6.230
     - 5.771
   * - VDDA/2 - 0.275 V
     - 6.455
     - 5.815
     - 6.598
     - 6.101
   * - VDDA/2
     - 9.838
     - 9.055
     - 7.865
     - 7.379
   * - VDDA/2 + 0.275 V
     - 8.084
     - 7.592
     - 7.967
     - 7.632
   * - VDDA/2 + 0.55 V
     - 6.984
     - 6.577
     - 7.082
     - 6.828

The ss_cold columns come from ``make sines-model`` and the ss_hot columns from ``signoff sim
signoff/miniwakeadc.toml model --corner ss_hot``. The edge adds 0.25 to 0.78 ns. The spread over the
range grows at ss_cold (3.66 ns against 3.48 ns) and shrinks at ss_hot (1.74 ns against
1.86 ns). In a scratch run of the edge deck at ss_cold the
static part of the held error, which cancels between the two slopes, was -2.3 mV to +4.3 mV over
the five levels.

The samplers' gain falls with the input difference at tt, ss_hot and ff_hot and rises with it at
ss_cold, by 0.2% to 0.3% over the table. A single gain taken at ±1 V therefore missed an S-shaped
static error of up to about ±0.3 LSB. With α alone the model's slope is 1.9% off the
transistors' at tt (dcset prints alpha_slope_error_pct), far outside the 0.2% that model agreement
needs. With g(Δ) and the code-dependent offset, model_slope_error_pct is 0.04% at tt and 0.18% at
ss_cold. The offset search reads g at its own flip, so offset_array and kick moved slightly from
the single-gain figures.

The longer noise window gives the higher estimate at tt, ss_cold and ss_hot and the lower one at
ff_hot. Both figures hold FN and FP at levels along their fall and divide by the mean
transconductance, which falls as the window runs into regeneration, so neither is known to lie
above or below the true input noise. A transient noise run with seeded sources would settle it.
Until then the model takes the larger figure, which is above the 0.35 mV budget at every corner.

The kickback residue that a decision leaves for the next sample is below 0.034 LSB (the kickback
bench above), so the model carries no memory from one decision to the next.

Array decks
~~~~~~~~~~~

The array parameters come from two transients with a 0.1 ns largest step. The sampling deck runs
for 50 ns and holds the twelve gain copies, the two capacitance copies and one more copy at 0.1 V,
which stands in for the attenuation copy on SAMPLE. SAMPLE is driven by one kit buffer in both
decks, so its fall, and the switches' charge with it, follows the number of samplers on it, and
the stand-in keeps that load as it was. The arrays deck runs for 250 ns and holds the attenuation
copy and, for the comparison below, the five steady-ramp tracking copies. Until both decks were
split off, one transient held all 33 arrays for 250 ns. Once τ came from the sampling edge, the
steady-ramp copies were dropped, and the arrays deck holds the attenuation copy alone.

The tracking copies stay in the long deck because the lag behind a ramp settles slowly. With the
crossing moved to 45 ns, in a 50 ns deck, τ came out up to 1.0% short at ss_cold (8.962 against
9.055 ns at VDDA/2), and with the crossing at 95 ns the two upper levels were still 2.5e-4 and
3.7e-4 short (scratch runs of the deck on the ss_cold netlist that signoff wrote for the model
bench).

The two decks against the single one, from ``signoff sim signoff/miniwakeadc.toml dcset --corner
tt --samples 0`` and ``... model --corner ss_cold,ff_hot`` and ``... model --corner ss_hot``, each
once with the single deck and once with the two (the parameters as each run wrote them for the
model). Each cell holds the single deck's value, the two decks' value and the relative difference.

.. csv-table:: Array parameters, single deck against the sampling and arrays decks
   :header: "Parameter", "tt", "ss_cold", "ss_hot", "ff_hot"

   "α", "0.9716629, 0.9716627, -1.8e-07", "0.9772169, 0.9772168, -8.2e-08", "0.9771214, 0.9771213, -1.2e-07", "0.9643591, 0.9643589, -2.6e-07"
   "g at 0.1 V", "1.0140807, 1.0140805, -1.7e-07", "1.0027799, 1.0027809, +9.5e-07", "1.0092408, 1.0092403, -4.5e-07", "1.0201735, 1.0201733, -2.1e-07"
   "g at 0.3 V", "1.0136995, 1.0136994, -1.6e-07", "1.0039246, 1.0039198, -4.8e-06", "1.0089295, 1.0089292, -2.9e-07", "1.0201164, 1.0201162, -2.1e-07"
   "g at 0.5 V", "1.0129591, 1.0129590, -1.3e-07", "1.0048365, 1.0048369, +4.3e-07", "1.0085108, 1.0085107, -1.7e-07", "1.0198721, 1.0198719, -2.0e-07"
   "g at 0.7 V", "1.0122123, 1.0122122, -9.5e-08", "1.0054079, 1.0054086, +6.5e-07", "1.0082009, 1.0082008, -1.1e-07", "1.0194292, 1.0194290, -1.8e-07"
   "g at 0.9 V", "1.0116315, 1.0116314, -7.6e-08", "1.0057863, 1.0057819, -4.4e-06", "1.0079939, 1.0079938, -8.1e-08", "1.0187692, 1.0187691, -1.6e-07"
   "g at 1.1 V", "1.0112428, 1.0112427, -6.0e-08", "1.0060389, 1.0060406, +1.8e-06", "1.0078474, 1.0078474, -6.4e-08", "1.0180641, 1.0180640, -1.3e-07"
   "C_top (pF)", "4.081995, 4.082281, +7.0e-05", "5.118344, 5.118838, +9.7e-05", "5.118873, 5.119474, +1.2e-04", "3.221220, 3.221355, +4.2e-05"
   "τ at -0.55 V (ns)", "4.468594, 4.468605, +2.3e-06", "5.572108, 5.572090, -3.4e-06", "5.770829, 5.770831, +3.4e-07", "3.549766, 3.549762, -1.2e-06"
   "τ at -0.275 V (ns)", "4.607608, 4.607618, +2.2e-06", "5.815330, 5.815311, -3.2e-06", "6.100754, 6.100755, +3.2e-07", "3.636764, 3.636760, -1.1e-06"
   "τ at 0 V (ns)", "4.956385, 4.956395, +2.0e-06", "9.054933, 9.054914, -2.1e-06", "7.379174, 7.379176, +2.6e-07", "3.737750, 3.737746, -1.1e-06"
   "τ at +0.275 V (ns)", "5.533783, 5.533793, +1.8e-06", "7.591686, 7.591667, -2.5e-06", "7.632092, 7.632094, +2.5e-07", "4.027403, 4.027399, -1.0e-06"
   "τ at +0.55 V (ns)", "5.164742, 5.164752, +2.0e-06", "6.576622, 6.576604, -2.8e-06", "6.828434, 6.828436, +2.5e-07", "4.046680, 4.046676, -1.1e-06"

α, every g(Δ) and τ agree within 5e-6. C_top lies 4e-5 to 1.2e-4 above the single deck's figure,
so at ss_hot it misses the 1e-4 that the split was held to. The capacitance copies share VREF and
its 1 Ohm with every other copy, so the charge they take in their window also holds some of what
the sampling edge and the tracking ramps move through VREF. With the capacitance copies on a VREF
source of their own, C_top at ss_hot is 5.1208 pF, 3.8e-4 above the single deck (a scratch run),
and with the tracking copies added back to the sampling deck it is 5.11887 pF, 1.4e-7 off. C_top
therefore carries a few parts in 10^4 of coupling in every deck so far. It sets only the model's
kT/C noise, which moves by 6e-5 of itself.

The same runs also took the offset staircase's 1 ns largest step (see the comparator's offset
above). It found the same offset at tt, ss_cold and ff_hot, and at ss_hot +0.005 mV against
-0.005 mV, one step of its last pass. The decision-time run is centred on that offset, so at
ss_hot t0 went from 1.1744 to 1.1741 ns, τr from 178.70 to 179.02 ps and the regeneration
window's noise estimate from 0.5174 to 0.5175 mV. The model bench at ss_hot prints the same
figures otherwise, apart from c_top_pf (5.1189 and 5.1195 pF). sndr_db stays at 58.71 dB, and
every seed's figure is the same. At ss_cold the kick moved from -7.7831 to -7.7836 mV (6.5e-5),
and two seeds' SNDR moved by 0.01 and 0.05 dB, so the mean went from 57.86 to 57.87 dB. At tt
the DC set's codes and the model's are the same.

Agreement and noise seeds
~~~~~~~~~~~~~~~~~~~~~~~~~

The DC set's transistor run has no noise, so the dcset bench runs the model on the same seven
inputs with noise_off set, and model_error_lsb is the mean absolute code difference. The model
bench converts its sine once for each noise seed from 1 to 8 and once with noise off. Its sndr_db,
which the rows model_sndr and model_sndr_stretch judge, is the mean over the eight seeds, and
sndr_min_db, sndr_max_db and sndr_noise_off_db are printed beside it. Both benches ran as
``signoff sim signoff/miniwakeadc.toml dcset --corner CORNER --samples 0`` and ``... model
--corner CORNER``, with the comparator extracted and the samplers, arrays and divider from their
schematics. The last three rows are the clean-clone CI run, with the arrays extracted (capacitance
only) and shielded, τ taken at the sampling edge and the comparator as drawn now, where the model
bench runs at ss_hot alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - model_error_lsb, noise off
     - 0.143
     - 0.714
     - 0.143
     - 0
   * - SNDR, mean of seeds 1 to 8 (dB)
     - 58.10
     - 57.54
     - 58.51
     - 58.00
   * - SNDR, lowest and highest seed (dB)
     - 57.85, 58.32
     - 57.40, 57.72
     - 58.26, 58.79
     - 57.78, 58.27
   * - SNDR, noise off (dB)
     - 59.89
     - 59.12
     - 60.55
     - 59.70
   * - model_error_lsb, noise off, CI run
     - 0
     - 0.143
     - 0.143
     - 0
   * - model_max_difference_lsb, noise off, CI run
     - 0
     - 1
     - 1
     - 0
   * - SNDR, mean of seeds 1 to 8, CI run (dB)
     -
     -
     - 58.77 (58.65 to 58.94, 60.73 noise off)
     -

- Each code difference is one code. At ss_cold the model's end codes lie one code outside the
  transistors' (27 and 996 against 28 and 995), so its slope is 0.18% steep there, and the
  mid-scale code falls on the other side of 511.5. Its offset at mid-scale is measured to
  0.125 mV, so that code is decided within the search's own resolution.
- At ss_hot the mean SNDR meets the 56 dB row by 2.5 dB and misses the 59 dB stretch by 0.5 dB
  (0.23 dB in the CI run). With noise off the model reaches 60.55 dB, so comparator noise and kT/C together cost about
  2 dB there.

The mean over seven codes lets one code far off pass, and the DC set's inputs have no slope, so
they never use τ. The dcset bench therefore also prints model_max_difference_lsb, the largest code
difference, which the project's row model_agreement_worst holds to 1 LSB at every corner, and the
ramp bench below holds the tracking term at ss_hot. ``signoff sim signoff/miniwakeadc.toml dcset
--corner CORNER --samples 0`` with τ from the sampling edge (comparator and arrays extracted,
capacitance only) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - model_error_lsb, noise off
     - 0.286
     - 0.143
     - 0
     - 0.143
   * - model_max_difference_lsb, noise off
     - 1
     - 1
     - 0
     - 1
   * - Codes that differ, transistors against model
     - 184 and 183, 676 and 675
     - 188 and 187
     -
     - 1009 and 1010

Every difference is one code, so the row is met at every corner, at its limit at tt, ss_cold and
ff_hot. Those runs came before the array's shield. In the clean-clone CI run with the shield the
largest difference is 0, 1, 1 and 0 LSB at tt, ss_cold, ss_hot and ff_hot (186 against 187 at
ss_cold and 837 against 836 at ss_hot, model first).

The model bench prints noise_used_mv, the comparator noise that the model runs with (the larger of
the two .noise estimates), and its option -noise_scale multiplies that figure. Neither estimate is
known to bound the true noise, so the margin of the SNDR row is given at 1.5 and 2 times the noise.
All three runs are at ss_hot with τ from the sampling edge, comparator and arrays extracted
(capacitance only, the arrays shielded): the clean-clone CI run's model bench for 1.0, and ``make
records`` (``signoff sim records/records.toml model_noise_1p5 model_noise_2 --corner ss_hot``) for
the others.

.. list-table::
   :header-rows: 1

   * - Noise scale
     - Noise used (mV rms)
     - SNDR, mean of seeds 1 to 8 (dB)
     - Lowest and highest seed (dB)
   * - 1.0
     - 0.518
     - 58.77
     - 58.65, 58.94
   * - 1.5
     - 0.776
     - 57.26
     - 57.06, 57.46
   * - 2.0
     - 1.035
     - 55.89
     - 55.72, 56.18

With noise off the model gives 60.73 dB in all three runs. The 56 dB row holds at 1.5 times the
noise by 1.26 dB and fails at twice the noise by 0.11 dB. Before the shield the same runs gave
58.72, 57.24 and 55.88 dB.

Late decisions
~~~~~~~~~~~~~~

A decision can outlast the CKC pulse only if \|v\| < V1 exp(-(T_high - t0) / τr), about 1e-73 V
at ss_hot, far below any input that the comparator can be given. The balanced record
(``signoff sim records/records.toml balanced --corner ss_hot``, once extracted and once with
``--schematic``) feeds both inputs of two comparator copies from one source through equal paths,
one copy with its output latch set low at the start and one with it set high:

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot
     - schematic
     - extracted
   * - CKC high, from the kit buffer (ns)
     - 31.23
     - 31.18
   * - Slowest decision (ns)
     - 2.53
     - 2.94
   * - Input difference at the first decision
     - 4e-12 V
     - 1.6e-9 V
   * - Output after three decisions
     - each copy keeps its start state
     - both copies high

The last ``make records``, on the shielded arrays, gave the slowest decision at 2.32 ns on the
schematic and 2.14 ns extracted (capacitance only). A balanced decision starts from rounding, so
its time moves between runs, and every run so far has stayed far inside the half cycle.

The symmetric schematic resolves its first decision from rounding alone in 2.5 ns, towards the
state that its output latch already holds, and each later decision follows the 6.5 uV that the
previous decision's kick leaves on its input. The extracted cell resolves by its own small offset.
No decision came near the 31 ns half cycle, so the model has no late-decision rule. With a
difference of exactly zero the model keeps CMP, as the schematic does. The table was taken on the
comparator before its margins were reworked. The ``make records`` run on the present cell, with
the arrays extracted (capacitance only), gives a slowest extracted decision of 2.14 ns at ss_hot
from a first input difference of 0.21 uV.

Model records
~~~~~~~~~~~~~

``make records`` runs the records that are too long for CI through ``records/records.toml``, and
``make ramp`` runs the whole converter against the model. Each bench measures its own parameters
first. The spectra and histograms below come from one ``make records RECORD_JOBS=2`` on the present
design (18 minutes, beside ``make sines``), with the comparator and the arrays extracted
(capacitance only, the arrays shielded) and τ from the sampling edge. Each spectrum figure is the
mean over noise seeds 1 to 8, and each histogram draw takes noise seed 1.

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - SNDR, -1 dBFS at 409/4096 of fs, equal units (dB)
     - 58.10
     - 57.58
     - 58.68
     - 58.20
   * - Lowest and highest seed, equal units (dB)
     - 57.99, 58.16
     - 57.47, 57.67
     - 58.57, 58.79
     - 58.03, 58.39
   * - Equal units, noise off (dB)
     - 59.79
     - 58.74
     - 60.54
     - 60.00
   * - SNDR with drawn units, five draws (dB)
     - 56.48 to 58.20
     - 55.83 to 57.81
     - 57.41 to 58.43
     - 56.79 to 58.29
   * - Worst DNL over five draws (LSB)
     - 0.38 to 0.74
     -
     - 0.37 to 0.69
     -
   * - Worst INL over five draws (LSB)
     - 0.50 to 0.85
     -
     - 0.46 to 0.65
     -
   * - Comparator noise the model runs with (mV rms)
     - 0.521
     - 0.474
     - 0.518
     - 0.528

- The unit capacitors are drawn from the kit's own mismatch law for cap_mim_m3_1, 2.8% over the
  square root of the unit's area in um², with the kit's m3_dw of -0.025 um on each side: 2.38% for
  a 1.2 um unit. A scratch ngspice run of 200 units with mismatch on gave 2.44%. This is well above
  the 0.35% that the design review assumed for this record.
- The histogram holds about 32 hits a code (33,000 conversions of a ramp 2% past each end), so
  about 0.18 LSB of each DNL figure is the histogram's own counting noise. No draw has a missing
  code.
- The drawn units cost up to 1.8 dB of SNDR, and the worst draw at ss_cold comes to 55.83 dB, under
  the 56 dB that the specification asks of the model at ss_hot. The CI row model_sndr runs with the
  netlist's equal units, as the specification asks for parameters from the blocks as simulated.
  Against the landing before (τ from the steady ramp, no shield) the equal-unit figures moved by
  -0.08 to +0.02 dB at tt, ss_hot and ff_hot and by -0.18 dB at ss_cold, where τ grew most.

**Ramp.** The ramp bench converts a ±1 V triangle at ±6.6e5 V/s (the steepest slope of a -1 dBFS
sine near fs/10) on the whole converter and on the noise-off model with the same input and its own
parameters, and compares the 12 codes after the first. It runs in the converter's configuration at
ss_hot, where the project's row model_agreement_ramp holds its largest code difference to 1 LSB,
and ``make ramp`` runs it alone. ``signoff sim signoff/miniwakeadc.toml ramp --corner ss_hot``
(comparator and arrays extracted, capacitance only, τ from the sampling edge) gives every model
code equal to the transistor code, and up to 3 LSB off with τ(v) set to zero. The planted
tracking_sign adds the tracking error where the model must subtract it, and on that run's
parameters and input it moves every model code by 4 or 5 LSB, while on the parameters of a DC-set
run at tt it leaves all seven model codes unchanged, because the DC set has no slope. In the
clean-clone CI run, with the arrays shielded, the ramp row reads 0 LSB and its planted slip 5 LSB.

**Sines.** ``make sines`` converts a coherent -1 dBFS sine (of α VREF from the bench's own
parameter run, 1.0451 V peak at ss_cold) near fs/10 (7 cycles in 64 conversions, 109.4 kHz) and
near Nyquist (31 cycles in 64, 484.4 kHz) on the whole converter at ss_cold, and the noise-off
model on the same input. ngspice's sin() and the model's sine both start at phase 0 at time 0, and
both clocks rise at T/2 + n T, so every frame samples the same point of the input. The first frame
after reset is not read. The transistor codes are kept, and ``make sines-model`` runs the model
again on them, so a change of the model is judged on the same codes. Each transistor run took
about 18 minutes, the two side by side on a shared machine.

.. list-table::
   :header-rows: 1

   * - At ss_cold, comparator and arrays extracted (capacitance only)
     - Near fs/10
     - Near Nyquist
   * - Transistors, SNDR (dB)
     - 58.94
     - 49.78
   * - Model, τ from the steady ramp, SNDR (dB)
     - 59.75
     - 50.80
   * - Difference, model less transistors (dB)
     - +0.81
     - +1.01
   * - Largest code difference (LSB)
     - 1
     - 2
   * - Model, τ from the sampling edge, SNDR (dB)
     - 59.29
     - 50.14
   * - Difference, model less transistors (dB)
     - +0.35
     - +0.36
   * - Largest code difference (LSB)
     - 1
     - 1

The first three rows come from ``make sines`` and the last three from ``make sines-model`` on its
codes. With τ from the sampling edge both sines agree within the 1 dB aim, where the sine near
Nyquist missed it by 0.01 dB before. The model still reads slightly better than the transistors at
both frequencies. With τ set to zero the same model gives 60.02 dB and 61.50 dB (scratch runs of
the model on the parameters of ``make sines-model``), so the 9 dB that the transistors lose near
Nyquist is the samplers' tracking error, which the model now follows. The design review of the
drawn arrays (R48) saw the model 3.1 dB and 2.7 dB better at ss_cold on runs that the project did
not keep. On the present design the bench gives 0.81 dB and 1.01 dB with the old τ, so those gaps
were not reproduced here.

Both runs above came before the array's metal1 shield. ``make sines`` on the shielded arrays,
with τ from the sampling edge, gives a different picture near fs/10:

.. list-table::
   :header-rows: 1

   * - At ss_cold, arrays shielded (capacitance only)
     - Near fs/10
     - Near Nyquist
   * - Amplitude, -1 dBFS of α VREF (V)
     - 1.040
     - 1.040
   * - Transistors, SNDR (dB)
     - 57.53
     - 50.05
   * - Model, τ from the sampling edge, SNDR (dB)
     - 58.68
     - 49.93
   * - Difference, model less transistors (dB)
     - +1.15
     - -0.12
   * - Largest code difference (LSB)
     - 1
     - 1

Near fs/10 the model now misses the 1 dB aim by 0.15 dB. Ten of the 64 codes differ by one, and
they do not follow the slope: mid-scale codes read one low in the model whether the input rises
or falls, and codes near the top read one high. That is a static difference of about half an LSB
that the DC set's seven codes (largest difference 1 LSB at ss_cold) cannot resolve, and with 64
conversions a few single-code differences move the SNDR by a dB. The datasheet therefore gives
the transistor figure beside the model's at ss_cold. Each transistor run took about 20 minutes
with two side by side.

Logic verification
------------------

The logic bench (``bench/logic.tcl``, a command bench with no corner) compiles ``rtl/sar_logic.sv``
and the model with Icarus, under two testbenches. The model runs on round typical figures of its
own (``tests/cases/logic/parameters.txt``: α 0.96, 0.3 mV of comparator noise, kT/C at 3.9 pF).

- ``bench/logic/tb_logic.sv`` holds every code at EOC against the ten decisions that the model's
  comparator made in that frame, and DP and DN against the trial code and its complement at every
  CKC pulse. It converts 257 DC levels across ±1.2 V, a slow ramp, a slow sine and inputs beyond
  full scale (±1.3 V, ±α VREF and ±VREF must give 0 and 1023). It raises PD at four points of a
  frame with the clock running, and with the clock stopped before the next edge (R12), changes
  the input while asleep, and requires the first EOC after waking to come on the 19th edge from a
  fresh sample. It also pulls RST_N low mid-frame and gives PD pulses of 3 ns. Monitors check that
  SAMPLE lasts six cycles, that CKC pulses ten times in the low half of the clock, that EOC lasts
  one cycle and only ends a frame that sampled, that DOUT moves only with EOC, and that no EOC
  comes within 16 cycles of release (R2).
- ``bench/logic/tb_reset.sv`` starts two copies with every register unknown and resets one with
  the clock stopped and one with it running. Every output bit that is x or z after reset has acted
  counts as an unknown output, up to three frames after release.

The bench runs 1750 conversions in about 3 s. Its planted slip (``pd_synchroniser_clocked``) makes
the power-down synchroniser an ordinary two-flop synchroniser on CLK, so that PD needs two clock
edges to stop a frame. After a sleep with the clock stopped the frame resumes with its old bits,
and the bench fails eight cases.

Logic implementation
--------------------

``flow/flow.tcl`` takes ``rtl/sar_logic.sv`` through the stock OpenROAD flow on sky130hd (read by
Yosys's slang front end) with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, a
hold margin of 0.1 ns, timing repair after the clock tree, and a 5% derate in the constraints
(``flow/sar_logic.sdc``). The constraints give DP, DN and SAMPLE 3 ns from the clock edge, because
the arrays settle in the half cycle less 3 ns, and CMP 5 ns from the CKC pin (the 4 ns decision
time and 1 ns of latch load and wiring). PD and RST_N are bounded to 5 ns, with no removal check
on the asynchronous set of the synchroniser.

The flow bench (``bench/flow.tcl``) runs the flow in its own folder, times setup and hold on the
routed netlist with its OpenRCX parasitics in OpenSTA at each corner alone, and counts the
router's violations, the detailed router's antenna violations and the errors of the kit's KLayout
deck (front and back end, one thread) on the final GDS. A missing report stops the bench.

Timing treats PD and RST_N as synchronous, so it cannot see whether the release synchroniser is
there. The bench therefore checks the routed netlist's structure with OpenSTA's fan-in: every frame
register's set or reset must trace to the second synchroniser flop alone, that flop's D to the
first, and PD and RST_N must reach the set pins of both. The DOUT register is cleared by RST_N
alone, by design. The planted pd_synchroniser_removed drops the synchroniser and moves the idle
phase from 14 to 12, so every edge count of the logic bench still holds, and only this check
catches it (20 faults against none).

CKC is the inverted clock gated by the enable register in one kit gate (a nor2 of CLK and the
inverted enable). The bench finds that gate by walking back from the CKC pin and prints the
enable's margin at both corners: its earliest change after the latest rise of the gate's clock
input, and its latest change before that input falls half a period later. The first is the one
that binds (0.98 ns slow, 0.33 ns fast), and it comes from the clock tree's delay to the gate
against the enable register's clock-to-output. A kit clock-gating cell would remove the margin's
dependence on the tree, but it would also put a kit cell into the RTL that runs in every
co-simulation, so the margin is held by a row instead.

The
logic power is an estimate: the routed netlist is simulated in Icarus under the logic bench's own
testbench with the kit's functional cell models, and OpenSTA reads that activity at the typical
Liberty corner. An RTL dump could not be used, because OpenSTA matched only its ports (37 of 667
pins). The figures are in the README's results table.
