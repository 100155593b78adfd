Characterisation
================

The characteriser, ``src/gd8/characterize/``, writes the library's Liberty at the two corners
of the specification and the Verilog models from it. It simulates the netlist that
``signoff extract`` writes for each cell, in ngspice with the kit's models, and it copies the
stimulus of signoff's own re-simulation so that the two agree to the picosecond. Today it
covers the row cells (gd8_inv_1, gd8_tap_1, gd8_fill_1 and gd8_fill_2). The flip-flops'
sequential tables are built on the same runs and searches in a later step. The schematic of
gd8_dffr_1 misses D at output loads and CLK edges well inside the table indices below
(Master and slave of gd8_dffr_1, section Where the schematic misses D), so tables over
those indices cannot describe it until the circuit changes.

::

    make characterise      # signoff extract, both corners, build/lib and build/verilog
    make views             # copies LEF, Liberty and Verilog into lef/, lib/ and verilog/

.. list-table:: Views
   :header-rows: 1
   :widths: 40 60

   * - file
     - content
   * - ``lib/gd8_tt_1p20V_25C.lib``
     - tt, 1.20 V, 25 C
   * - ``lib/gd8_ss_1p08V_125C.lib``
     - ss, 1.08 V, 125 C
   * - ``verilog/gd8_*.v``
     - function and specify delays, written from the tt Liberty

All of them are generated and say so in their first lines. Sign-off rebuilds them in CI and
compares them with the committed copies.

How a cell is simulated
-----------------------

Every table is one ngspice process on one thread that steps through its points with
``alter``, and the processes of all cells and corners run in parallel up to the core count.
Each transient run starts from DC and drives one input through both of its edges, so the
rise and the fall of the output come out of the same run.

.. list-table:: Stimulus
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - driver
     - a straight ramp, rail to rail in slew / 0.6, written into the Liberty as its
       ``normalized_driver_waveform``
   * - thresholds
     - delays at 50% of VDD, slews from 20% to 80%, ``slew_derate_from_library`` 1
   * - history
     - each run starts from DC; the input's first edge reaches 50% at 40 ps plus one ramp,
       and each edge is given 2 ns plus 40 ps plus two ramps before the next one
   * - solver
     - gear, ``reltol`` 1e-3, ``trtol`` 0.15, ``abstol`` 1 nA per volt of VDD, KLU, a time
       step of 10 ps plus 1% of the ramp, and at most ten times that
   * - models
     - the kit's corner libraries for lv and hv MOS and diodes at the corner's process,
       resistors and capacitors typical

The tables are 5 input slews by 5 loads. The characteriser refuses an index that does not
increase and any slew or load outside the range for which these windows hold an edge and its
settled output (5 ps to 2 ns of slew and 0.1 fF to 200 fF of load, in ``tables.py``).

.. list-table:: Table indices
   :header-rows: 1
   :widths: 30 70

   * - index
     - values
   * - input slew
     - 0.01, 0.05, 0.2, 0.6 and 1.5 ns
   * - output load
     - 0.5, 3, 10, 30 and 80 fF
   * - constraints (two by two)
     - 0.05 and 0.6 ns of constrained and related slew

The other figures come from the same kind of run.

- **Pin capacitance** is the charge that the pin's source delivers over each edge, divided
  by VDD, at 50 ps of slew with 0.5 fF on every output. The rising edge gives
  ``rise_capacitance`` and the falling edge ``fall_capacitance``.
- **Leakage** is the power from all sources, inputs included, at the operating point of
  every input state, all states in one operating point. The same run checks each output
  against the cell's function, to within 10% of VDD. The tap and fill cells extract to
  capacitors and a floating well alone, so their leakage comes out as 0 pW.
- **Energy** is the VDD supply's energy over each edge's window, less the supply's settled
  power over the window and, on a rising output, less the load's C VDD^2.
- **Delays with side inputs.** An arc is measured in every side state that lets its input
  through, and each table point takes the slowest of them.

Setup, hold, recovery, removal and pulse width will come from ``search.py``, a bracketed
bisection that starts 16 ps either side of the neighbouring point's result and halves to
1 ps in at most 7 trials. It moves its bracket out when the start misses, and fails if the
bracket is still wider than 2 ps when its trials are spent. The trials of all points of a
table are meant to run in one process per step.

Run budget
----------

The budget is counted in runs, never in seconds. A run is one transient point of a table,
or the one operating point that holds every input state. The characteriser prints the runs,
processes and CPU seconds of every cell and corner, and fails when a cell's runs pass the
budget in ``budget.py``.

.. list-table:: Runs per corner, in the CI run of commit a8b9ca3 on 2 cores
   :header-rows: 1
   :widths: 25 15 15 20 25

   * - cell
     - runs
     - budget
     - processes
     - CPU s, tt / ss
   * - gd8_inv_1
     - 27
     - 28
     - 3
     - 1.9 / 1.7
   * - gd8_tap_1
     - 1
     - 1
     - 1
     - 0.4 / 0.4
   * - gd8_fill_1
     - 1
     - 1
     - 1
     - 0.4 / 0.4
   * - gd8_fill_2
     - 1
     - 1
     - 1
     - 0.3 / 0.4

An ngspice process costs about 0.35 CPU s to start, which is nearly all of a physical
cell's single operating point, and a transient run of the extracted gd8_inv_1 about 0.03 s
beyond that. The flip-flops have no extracted netlist yet. On its schematic, one
5 by 5 clock-to-Q table of gd8_dffr_1 costs 0.68 CPU s a run at tt and 0.53 s at ss, as
``benches/studies/run_cost.py`` measured it at commit 93ff13e. That is close to the 0.8 s that
the plan assumes for an extracted flip-flop, and the CI budget below is built on it.

Second calculations
-------------------

Both checks compare with the committed Liberty, which ``make characterise`` first wrote at
commit 93ff13e and which every CI run since has rebuilt within the rebuilt check's 1%.

**Input capacitance of gd8_inv_1.** The characteriser gives 3.16 fF at tt. A hand estimate
from the extracted netlist (NMOS 0.74 / 0.13 um, PMOS 1.12 / 0.13 um, and the wiring
capacitors on A) and the oxide thickness and overlap length of the kit's model cards:

.. list-table:: Hand estimate at tt
   :header-rows: 1
   :widths: 55 45

   * - part
     - fF
   * - channel, Cox W (L - 2 Lov) (VDD - Vt) / VDD, NMOS + PMOS, Vt 0.45 V
     - 0.64 + 1.19
   * - overlap, Cox W Lov per side, source side once and drain side twice (Miller)
     - 3 x (0.23 + 0.32) = 1.66
   * - wiring from A to the rails
     - 0.33
   * - wiring from A to Y, twice (Miller)
     - 0.17
   * - total
     - 3.99

Cox is 15.4 fF/um2 for the NMOS and 17.5 fF/um2 for the PMOS (``toxo`` 2.24 and 1.97 nm),
and Lov is 20.4 and 16.4 nm in an extracted device. The estimate is 26% above the
simulation. It treats the overlap regions as fixed capacitors and leaves their depletion
out, which we expect to make it run high, and it would show a factor of 2 either way.

**Leakage of gd8_inv_1.** ``benches/studies/inv_leakage_tt.sp`` sweeps A over 0 and 1.2 V
in a DC analysis with the solver's defaults, a different analysis from the characteriser's
operating point. Run at commit 93ff13e, it gives 37.48 pW with A low and 78.51 pW with A high, as the Liberty
does (37.48 and 78.51 pW).

Against the kit
---------------

gd8_inv_1 beside sg13g2_inv_1, from our committed Liberty of commit 93ff13e and the kit's
Liberty of the same corners, interpolated at 50 ps of input slew and 10 fF of load:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - gd8, tt
     - kit, tt
     - gd8, ss
     - kit, ss
   * - area, um2
     - 4.84
     - 5.44
     - 4.84
     - 5.44
   * - input capacitance, fF
     - 3.16
     - 2.87
     - 3.04
     - 2.70
   * - leakage, mean of states, pW
     - 58.0
     - 63.0
     - 303.5
     - 306.5
   * - delay, Y rising / falling, ps
     - 58.3 / 52.3
     - 57.9 / 53.0
     - 80.5 / 73.0
     - 82.1 / 76.4
   * - slew, Y rising / falling, ps
     - 48.5 / 36.6
     - 53.6 / 42.2
     - 74.3 / 59.2
     - 78.1 / 64.0
   * - internal energy, rise plus fall, fJ
     - 3.52
     - 3.32
     - 3.02
     - 2.79

Both inverters have the same two devices, and delay and leakage agree within a few percent.
Ours has 10% more input capacitance and 6 to 8% more internal energy. Its A net carries
0.50 fF of wiring in the extraction, counting the coupling to Y twice, which is the size
of the difference, but the kit's Liberty does not say from which netlist it was taken, so
we have not separated wiring from method.

CI budget
---------

The plan's first table gave every CI stage a budget on 2 cores. We measured the stages in a
run of ``.ci/run`` from a clean clone of commit 76a2772, pinned to two cores, and rebuilt
the table from it. The characterise stage holds the extraction as well.

.. list-table:: CI stages on 2 cores
   :header-rows: 1
   :widths: 28 18 18 36

   * - stage
     - first budget
     - measured
     - budget from now
   * - install
     - 3 min
     - 49 s
     - 3 min
   * - build cells
     - 5 min
     - 3 s
     - 5 min, for the flip-flops to come
   * - extract and characterise
     - 1 + 25 min
     - 7 s, 60 runs in 5.4 CPU s
     - 22 min
   * - block
     - 6 min
     - 79 s, 384 inverters
     - 6 min
   * - tests, signoff run and faults
     - 3 + 17 min
     - 1386 s (pytest 73 s, spec 922 s, faults 174 s)
     - 24 min
   * - total
     - 60 min
     - 1524 s
     - 60 min

The characterise budget comes from the measured costs. Twelve cells at two corners take
about 3,600 runs, nearly all of them flip-flop runs. At the 0.68 CPU s per run that the
gd8_dffr_1 schematic costs at tt, that is about 41 CPU minutes, or 20 minutes on 2 cores,
and 22 minutes leaves a tenth for the wiring that extraction adds. The tests stage is
already at 23 minutes with one flip-flop, most of it the spec check with its 30 mismatch
samples, so it takes the 4 minutes that the characterise stage no longer needs. The faults
now rebuild the block once, for the tap fault, which costs about 90 s of it.
