Standby and bit-failure model
=============================

Horam's Python model (``horam/model.py``) gives the macro's standby current
against corner, supply and temperature, the probability that a read returns a
wrong bit against supply, and the cell's hold margin and data-retention
voltage. The standby part is fitted at each corner to block runs that the
model bench (``horam/model_bench.py``) makes itself, with the corner's own
supply and temperature left out of the fit. The bench then compares the
model's prediction at that point with the transistors of the whole macro on
one figure, ``standby_error_pct``. The specification's row ``model_standby``
holds that figure at 20% or less at every corner.

Every figure below names where it comes from: the model, the schematic cells
(block runs and mismatch benches), or the whole macro with the extracted
column (the standby and access decks).

Standby current
---------------

In power-down the array stays on VDD, the header is off and every periphery
block sits on the collapsed VDDP. VDD therefore feeds the 256 cells and the
off header, and nothing else. The column peripheries, the decoder and the
timing draw their leakage through the header, so that leakage is the header's
own current and adds nothing to VDD. Their conductance only sets the level
where VDDP settles, about 1 mV when hot. PD carries the gate current of the 16
thin-oxide word-line clamps, which are on with their drains at VSS. The
other input pins sit low over the collapsed periphery and carry under
0.01 nA either way. The checkerboard of the standby bench stores 128 ones
and 128 zeros.

.. math::

   I_{standby} = 128\,I_{cell,1} + 128\,I_{cell,0} + I_{header} + I_{PD},
   \qquad
   V_{DDP} = \frac{I_{header}}{16\,G_{column} + G_{decoder}}

Each block current is a sum of terms, one for each leakage path, each with
its own physical form. Here :math:`v_T = kT/q`, :math:`T_{ref}` is 27 C and
:math:`V_{ref}` is 1.2 V, so every :math:`I_{ref}` is the current of its
path at 1.2 V and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Term
     - Form
     - Paths
   * - Subthreshold
     - :math:`I_{ref}\,(T/T_{ref})^2\,e^{\lambda(V/v_T - V_{ref}/v_{T,ref})}\,e^{-V_a(1/v_T - 1/v_{T,ref})}`
     - Off lv nMOS stack, off hv pMOS pull-up, off hv nMOS access device into
       its bit line, header switch
   * - Gate tunnelling
     - :math:`I_{ref}\,(V/V_{ref})^p\,e^{\beta(V - V_{ref})}\,e^{\gamma(T - T_{ref})}`
     - The four lv pull-down gates of a cell (the on stack carries nearly all
       of it), the word-line clamps through PD
   * - Junction
     - :math:`I_{ref}\,(V/V_{ref})^m\,e^{-E_j x + c x^2}`, :math:`x = 1/v_T - 1/v_{T,ref}`
     - Every reverse-biased drain and source of a cell, header drain
   * - VDDP load
     - :math:`G_{ref}\,(T/T_{ref})^2\,e^{-V_a(1/v_T - 1/v_{T,ref})}`
     - One column's periphery, the decoder with the timing

:math:`\lambda` is the DIBL coefficient over the slope factor and
:math:`V_a` the activation voltage of the off current. The gate current
grows steeply with the oxide voltage and only slowly with temperature, so it
carries the standby at 0 C, where each subthreshold path carries 1/46 to
1/1080 of its current at 85 C. The junctions' activation rises with
temperature (band-to-band tunnelling cold, generation and diffusion hot),
hence the quadratic in :math:`x`. They carry at most 1.8% of a cell's current
(slow, 0.9 V, 85 C) and 12% of the header's (slow, 1.32 V, 85 C, where the
slow switch's channel leaks least against the junction of its 200 um drain).
The lv pMOS devices sit only on VDDP and enter through the VDDP load alone.

Gate-induced drain leakage is counted in every block run but left out of the
model. It carries at most 0.15% of a cell's current and 2.6% of the header's
(fast, 1.32 V, 0 C, where the header is 4 pA of the macro's 7 nA).

Block runs
~~~~~~~~~~

The bench simulates three decks of ``benches/model/`` at the corner's
process, each at 0, 27, 40, 55, 70 and 85 C and at 0.9, 1.08, 1.15, 1.2 and
1.32 V:

.. list-table::
   :header-rows: 1
   :widths: 18 45 37

   * - Deck
     - Circuit
     - Taken from each point
   * - ``cell.sp``
     - One schematic cell storing 1, then 0, word line at 0 V, both bit lines
       at 0 V (the collapsed periphery's level)
     - VDD current, and ``ids``, ``ige``, ``ijd``, ``ijs``, ``igidl`` and
       ``igisl`` of all eight devices
   * - ``header.sp``
     - The header with PD at VDD and VDDP held at 0 V
     - VDD current and the switch's currents
   * - ``periphery.sp``
     - One column's precharge, write driver and sense amplifier, and the
       decoder with the timing, each on its own VDDP source at 1 mV, inputs
       low, PD at VDD
     - Each VDDP source's current and each PD source's current

Each point is a 200 ns transient from the stored state. The supply current is
the mean over 150 to 200 ns, and must agree within 1% with the mean over 100
to 150 ns. The device currents are the kit PSP model's operating-point
currents at the last time point. The bench splits them by path (the off
stack's channel current, the off pull-up's, the high node's access device's,
the sum of the gate currents, the sum of the junction currents, the sum of
the gate-induced drain leakage) and fails
unless the paths add up to the supply current within 3%. They agreed within
1.7% at slow and within 0.7% elsewhere, so no path is missing. A cell that
loses its state, a point that is missing, a line that does not parse or any
ngspice error fails the bench.

Fit and prediction
~~~~~~~~~~~~~~~~~~

Each term is fitted on its own by linear least squares on the log of its
current (``numpy.linalg.lstsq``), one column of the design matrix a
parameter. The fit grid is 0, 27, 55 and 85 C by 0.9, 1.08, 1.2 and 1.32 V,
less the corner's own point, which every corner has on that grid. Every term
is therefore fitted on 15 points and never sees the point at which the model
is compared with the transistors. The rms error of the fitted currents is
3.7% or less for every term at typical and fast.

The bench predicts every term at the 15 block-run points that no fit saw:
the corner's own point and the 14 points at 40 or 70 C or at 1.15 V. It
prints each term's worst error over those points, and at each point the
macro's standby summed from the block runs (over the paths that the model
carries) against the model. ``block_error_pct`` is the worst of those
points. A term that predicts its held-out runs to worse than 20% would need
a better physical form, not a different grid. None does:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term, worst error over the held-out block runs
     - typical
     - fast
   * - Cell: off stack
     - 5.02% (1.32 V, 40 C)
     - 4.82% (0.9 V, 40 C)
   * - Cell: off pull-up
     - 2.16% (1.32 V, 40 C)
     - 2.20% (1.32 V, 0 C)
   * - Cell: access device
     - 5.28% (1.32 V, 40 C)
     - 5.27% (1.32 V, 0 C)
   * - Cell: gate tunnelling
     - 1.49% (1.2 V, 27 C)
     - 1.60% (1.2 V, 40 C)
   * - Cell: junctions
     - 2.12% (0.9 V, 70 C)
     - 1.80% (1.15 V, 55 C)
   * - Header: switch
     - 2.87% (1.32 V, 40 C)
     - 2.81% (0.9 V, 40 C)
   * - Header: junction
     - 0.81% (0.9 V, 70 C)
     - 0.83% (1.32 V, 0 C)
   * - Column periphery, VDDP load
     - 4.36% (0.9 V, 40 C)
     - 3.61% (0.9 V, 40 C)
   * - Decoder and timing, VDDP load
     - 4.55% (1.32 V, 40 C)
     - 3.83% (0.9 V, 40 C)
   * - PD pin, gate tunnelling
     - 1.18% (1.2 V, 40 C)
     - 1.36% (1.32 V, 0 C)
   * - Macro from the block runs, worst point (``block_error_pct``)
     - 2.91% (0.9 V, 40 C)
     - 3.59% (0.9 V, 40 C)
   * - Macro from the block runs, corner's own point
     - 0.50% (1.2 V, 27 C)
     - 0.17% (1.32 V, 0 C)

The cell's two stored states give the same figures, since the cell has no
mismatch here. The runs are ``signoff sim signoff/horam.toml model --corner
typical`` and ``--corner fast`` on the working tree after commit f9d796c
(model, schematic cells). The other three corners print the same lines in
their sign-off runs.

The macro's transistors are simulated by the unchanged ``benches/standby.sp``
at the corner, composed as signoff composes a deck: the signoff header and
cell netlist first (the extracted column and the kit buffers come from the
bench's ``cell`` list), then the deck with ``$ROOT`` set to the project.
At fast, 1.32 V, 85 C it gives 63.872 nA, the sign-off run's standby figure.

Results at the corners
~~~~~~~~~~~~~~~~~~~~~~

Runs: ``signoff sim signoff/horam.toml model --corner CORNER -j 1`` on the
working tree after commit f9d796c, with the prediction (the fit without the
corner's point). Standby is VDD and every input pin. CPU time is the bench's
own, block runs and standby deck.

.. list-table::
   :header-rows: 1
   :widths: 12 20 17 19 14 18

   * - Corner
     - Conditions
     - Model (nA)
     - Transistors (nA)
     - Error
     - CPU time
   * - typical
     - tt, 1.2 V, 27 C
     - 1.5891
     - 1.5095
     - 5.27%
     - 407 s
   * - fast
     - ff, 1.32 V, 0 C
     - 7.3982
     - 6.9727
     - 6.10%
     - 435 s

The prediction meets the 20% limit at both corners. The fit through the
corner's own point, which the release run (``signoff run signoff/horam.toml
--release`` on commit e0b7653) judged, gave 5.36% at typical and 6.03% at
fast, so leaving the point out moved the error by less than 0.1%. That run
gave 7.58% at slow, 1.21% at sf and 0.88% at fs, and these three corners were
not run again with the prediction. The block runs take about 35 s of each
run and the standby deck the rest. The model reads high by 5 to 8% wherever
the gate current dominates. The cause is the kit's ``pre_layout`` switch: the
schematic cell's devices take the default 1, while the extracted column's
devices carry 0, which shortens the lv gate-to-drain overlap by 9 nm and so
lowers the overlap tunnelling current. A copy of the schematic cell with
``pre_layout=0`` on its eight devices, run by hand at fast, 1.32 V, 0 C,
draws 256 x 25.34 pA = 6.487 nA, against 6.491 nA of VDD current in the
transistor run, so the switch accounts for the whole error there. At 85 C,
where the subthreshold paths dominate, the error is 0.4 to 1.2%, and 4.5% at
slow, where the gate current keeps a large share.

Main parameters of the cell storing 1 (the cell storing 0 gives the same
figures). The typical and fast rows come from the prediction runs above, and
the other three from the release run's fit through the corner's own point:

.. list-table::
   :header-rows: 1
   :widths: 12 15 10 12 15 10 12 14

   * - Corner
     - Stack :math:`I_{ref}`
     - :math:`\lambda`
     - :math:`V_a`
     - Gate :math:`I_{ref}`
     - :math:`p`
     - :math:`\beta`
     - :math:`\gamma`
   * - typical
     - 0.99 pA
     - 0.0041
     - 0.388 V
     - 4.71 pA
     - 4.04
     - 2.46 /V
     - 0.0068 /K
   * - slow
     - 0.028 pA
     - 0.0021
     - 0.511 V
     - 1.31 pA
     - 4.60
     - 2.20 /V
     - 0.0060 /K
   * - fast
     - 10.3 pA
     - 0.0033
     - 0.330 V
     - 15.6 pA
     - 3.46
     - 2.68 /V
     - 0.0078 /K
   * - sf
     - 0.18 pA
     - 0.0037
     - 0.439 V
     - 2.49 pA
     - 4.37
     - 2.29 /V
     - 0.0064 /K
   * - fs
     - 3.23 pA
     - 0.0039
     - 0.358 V
     - 8.62 pA
     - 3.81
     - 2.52 /V
     - 0.0073 /K

The stack's DIBL coefficient is a quarter of a single device's or less
(0.014 for the pull-up and the access device), which is the half-stacked
cell at work. Each run writes every parameter of every block to ``model_parameters.csv``
in its run folder.

Standby against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-sweeps`` runs the model bench at 0, 27, 55 and 85 C at each
corner (``signoff sim benches/model_sweeps.toml model --corner CORNER --at
temp=0,27,55,85``). The lines are the model, the points the extracted-column
standby deck. The table is ``doc/model_results/standby_temperature.csv``.
The sweeps below ran with the fit through each compared point, before the
prediction, and were not run again. At typical and fast the prediction moved
the error at the corner's own point by less than 0.1%.

.. image:: plots/model_standby.png

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 0 C
     - 27 C
     - 55 C
     - 85 C
   * - typical, 1.2 V
     - 1.063 nA, 6.2%
     - 1.509 nA, 5.4%
     - 2.858 nA, 4.9%
     - 8.338 nA, 0.4%
   * - slow, 1.08 V
     - 0.135 nA, 7.6%
     - 0.169 nA, 7.0%
     - 0.273 nA, 7.8%
     - 0.847 nA, 4.5%
   * - fast, 1.32 V
     - 6.973 nA, 6.0%
     - 11.02 nA, 4.9%
     - 22.72 nA, 4.3%
     - 63.87 nA, 0.5%
   * - sf, 1.08 V
     - 0.277 nA, 7.6%
     - 0.488 nA, 5.8%
     - 1.581 nA, 3.5%
     - 7.560 nA, 1.2%
   * - fs, 1.32 V
     - 3.762 nA, 5.7%
     - 5.226 nA, 4.8%
     - 8.666 nA, 5.0%
     - 19.36 nA, 0.9%

Each entry is the transistors' standby and the model's error. The largest
error over the range is 7.8%.

Bit failure
-----------

A read returns a wrong bit if the read flips a cell (its read margin is
below zero) or if a column's sense amplifier, untrimmed, has an offset larger
than the bit-line split at SAE against the data being read. The model takes:

- the read margin's mean and sigma at each supply from 30 fixed-seed
  mismatch samples of the ``rsnm`` bench (schematic cell, the same
  measurement as the ``read_snm`` row),
- the offset sigma from 30 samples of the ``sa_offset`` bench (schematic
  amplifier) and the smallest split of the 16 columns from the ``access``
  bench (extracted column), both at the slow corner and 0 C, at each supply,
  and uses them at every corner.

.. math::

   P_{cell} = \Phi(-\mu_{SNM}/\sigma_{SNM}), \qquad
   P_{column} = 2\,\Phi(-\Delta V_{BL}/\sigma_{offset}), \qquad
   P_{macro} = 1 - (1 - P_{cell})^{256}\,(1 - P_{column})^{16}

Assumptions, one a line:

- The read margin and the offset are Gaussian, also in tails far beyond the
  30 samples that set their mean and sigma.
- Every cell and every amplifier is drawn independently of the others.
- The bit-line split carries no mismatch of its own, so the spread of the
  cell's read current is left out.
- The slow corner's offset and split stand for every corner. In the
  sign-off run they are the largest offset and the smallest split.

Runs: ``signoff sim benches/model_sweeps.toml rsnm --corner CORNER --at
vdd=0.8,0.9,1.0,1.08,1.2,1.32 --samples 30``, ``... sa_offset --corner slow
--at vdd=... --samples 30`` and ``... access --corner slow --at temp=0 --at
vdd=...``, all from ``make model-sweeps``. Tables:
``doc/model_results/read_margin.csv``, ``sense.csv`` and ``bit_failure.csv``.

.. image:: plots/model_bit_failure.png

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Supply
     - Read margin, worst corner (fs)
     - Offset sigma (slow)
     - Split (slow, 0 C)
     - :math:`\log_{10} P_{macro}`, worst corner
   * - 0.8 V
     - 174.3 mV, sigma 8.8 mV
     - 28.0 mV
     - access run failed
     - not evaluated
   * - 0.9 V
     - 188.7 mV, sigma 8.9 mV
     - 11.41 mV
     - access run failed
     - not evaluated
   * - 1.0 V
     - 199.7 mV, sigma 9.0 mV
     - 11.47 mV
     - 365.1 mV
     - -105.3 (fs)
   * - 1.08 V
     - 206.4 mV, sigma 9.3 mV
     - 11.46 mV
     - 508.1 mV
     - -107.4 (fs)
   * - 1.2 V
     - 213.6 mV, sigma 9.6 mV
     - 11.36 mV
     - 737.8 mV
     - -107.0 (fs)
   * - 1.32 V
     - 217.6 mV, sigma 9.9 mV
     - 11.13 mV
     - 968.2 mV
     - -103.8 (fs)

Where the macro reads, a wrong bit is set by the read margin alone, at more
than 19 sigma, and the amplifier's part is smaller still (the split is 44
offset sigmas at 1.08 V and more at higher supplies). Such probabilities mean no more than
that the Gaussian tails hold, which 30 samples cannot show. The limit below
1.0 V is not statistical: at 0.8 and 0.9 V the access run at slow, 0 C reads
wrong bits (``error: Q1 did not rise in the read of word 6`` at 0.8 V,
``Q0 did not fall`` at 0.9 V), so the macro does not read there at that
corner. At 0.8 V the offset bench's sigma of 28 mV shows a latch that has not
resolved within the bench's window rather than an offset. The dotted lines of the plot give the read
margin's part at every supply.

Data retention
--------------

The hold margin is the static noise margin of the cell in power-down: word
line at 0 V, both bit lines at 0 V, the array supply swept. ``benches/hsnm.sp``
forces each storage node in turn, as the read bench does, in 500 steps of the
supply, and ``horam/model_hold.py`` measures both lobes with the square
method of ``horam/snm.py``. A stored state exists only where the two curves
meet at the end of their shared diagonal range. Below the retention voltage
they no longer meet there, the cell has one stable point, and the margin is
reported as minus the gap left at that end, which grows from zero as the
supply falls. The data-retention voltage is the supply at which the mean
minus three sigma of 30 fixed-seed samples reaches zero, interpolated
linearly between the swept supplies.

Runs: ``signoff sim benches/model_sweeps.toml hsnm --corner CORNER --at
temp=0,85 --at vdd=0.2,0.25,0.3,0.35,0.4,0.5,0.8,1.2 --samples 30`` from
``make model-sweeps``, schematic cell. Tables:
``doc/model_results/hold_margin.csv`` and ``retention.csv``.

.. image:: plots/model_retention.png

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Retention voltage at 0 C
     - Retention voltage at 85 C
   * - typical
     - 0.218 V
     - below 0.2 V
   * - slow
     - 0.289 V
     - below 0.2 V
   * - fast
     - below 0.2 V
     - below 0.2 V
   * - sf
     - below 0.2 V
     - below 0.2 V
   * - fs
     - 0.313 V
     - 0.258 V

The weak corner is fs and cold: the thick-oxide pull-up, slow and far in
subthreshold at a few hundred mV, must hold its node against the off
thin-oxide stack and the access device's leakage into the bit line. Every
corner keeps its data at 0.8 V and above, with mean minus three sigma of
235 mV or more.

Planted fault
-------------

``tests/faults/decoder_on_array_supply.patch`` wires the decoder's supply pin
in ``cells/horam.spice`` to VDD in place of VDDP, so the predecoders and
word-line drivers stay powered through power-down. The model's block runs
simulate the decoder on its own VDDP source and never see the top netlist,
so only the transistor standby run inside the bench moves. Its row is
``model_standby_fast``, a copy of ``model_standby`` at the fast corner alone,
so the fault reruns one model bench.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Run at fast, 1.32 V, 0 C
     - Model (nA)
     - Transistors (nA)
     - Error
   * - Clean
     - 7.3982
     - 6.9727
     - 6.10%
   * - Patched
     - 7.3982
     - 21.070
     - 64.89%

Both runs are the prediction. The clean run is the fast row above. The
patched run is ``signoff sim signoff/horam.toml model --corner fast`` in a
copy of the same working tree with the patch applied by ``patch -p1``, 445 s
of CPU, where ``model_standby_fast`` missed its limit. With the fit through
the corner's point, the fault's own run under ``signoff run CONFIG --only
faults`` on commit e0b7653 gave 61.99%. The patched decoder also raises VDDP
in power-down from 0.05 to 1.04 mV, and the input pins then carry 0.31 nA
into the macro against 0.48 nA clean.

Sweep runs
----------

``make model-sweeps`` ran once with 4 cores, on the working tree after
commit 46a48c6 before the model was committed in e0b7653: 38.7 minutes of wall time and
143 CPU minutes, of which the 20 model-bench runs took about 100. Two of its
parts were then run again, with ``make model-standby-slow model-sa-offset``
and ``make model-tables`` (10.1 minutes of wall time, 40 CPU minutes), so the
tables and plots come from all the runs named above. The sweeps took about
180 CPU minutes in all, twice the 90 that were aimed at, because the 20
transistor standby runs alone take 5 minutes each.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Run
     - Failure and what was done
   * - model, slow, 85 C
     - The bench refused the standby deck's net pin current of -0.0014 nA
       (the pins carry current out of the macro when PD's gate current is
       that small) and exited 1. The bench now requires only VDD and the
       total to be positive, and the four slow runs were made again: 4.5%
       at 85 C.
   * - sa_offset, slow
     - The first sweep ran 0.8, 0.9, 1.08 and 1.32 V, so 1.0 and 1.2 V had
       no offset. The sweep now runs the six supplies of the others, and was
       made again.
   * - sa_offset, slow, 0.9 and 1.0 V
     - 6 and 10 of 30 runs stopped with ``error: Q not measured``, each a Q
       that settled 0.5 to 17 mV below ground. The deck took any negative
       value for a failed measure. It now tests a sentinel of -1000 V, and
       ``make model-sa-offset model-tables`` was run again on the working
       tree after commit e0b7653 (23 CPU minutes): all 180 runs measured.
   * - access, slow, 0 C, 0.8 and 0.9 V
     - The reads returned wrong bits. The macro does not read there at slow.

What was not run
----------------

- The standby model has no mismatch, like the standby deck it is compared
  with. Mismatch raises the mean subthreshold leakage of a real array, by an
  estimated 15% of the stack's (sigma Vt about 20 mV), which was not
  simulated.
- The model is fitted between 0.9 and 1.32 V and 0 and 85 C, and is not
  used outside that range. The transistor standby was run only at each
  corner's own supply and temperature, so off the grid the model is compared
  with the block runs alone.
- Gate-induced drain leakage is counted in the block runs but not modelled.
- The offset sigma and the bit-line split were run at the slow corner only.
  The offset sweeps ran with 50 fF on SAE, before the offset bench took the
  drawn 250 fF. At slow, 1.08 V the drawn load gives a sigma of 10.89 mV
  against 11.46 mV (``signoff sim signoff/horam.toml sa_offset --corner slow
  --samples 30``, schematic amplifier, with the bench's earlier 5 ps largest
  step; 10.88 mV with its 20 ps step in the clean-clone CI run of commit
  4e45292), so the sweep's offsets read slightly high.
- The access bench ran at slow and 0 C only. The other corners and 85 C
  were not run against supply.
- The hold margin was not run below 0.2 V, so "below 0.2 V" is a bound.
