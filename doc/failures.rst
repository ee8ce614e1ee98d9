Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the design or the
benches.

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
  bottom plates are pulled back and the 63% crossing caught the undershoot. The bench now fits the
  tail between 1 and 3 ns after the edge.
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
