Crossings of the operating range
================================

Sign-off judges Horam at five corners, each a fixed pair of supply and
temperature (typical at 1.2 V and 27 C, slow and sf at 1.08 V, fast and fs at
1.32 V). The specification allows any supply from 1.08 to 1.32 V and any
temperature from 0 to 85 C, so a block can meet its row at every corner and
still fail where a process corner meets the other end of a range. Each
block's shortest bench is therefore run once at the crossings below, outside
CI.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 12 50

   * - Crossing
     - Process
     - Supply
     - Temperature
     - What it stresses
   * - ss_1v08_0c
     - ss
     - 1.08 V
     - 0 C
     - Slow and cold, the slow corner itself
   * - ss_1v08_85c
     - ss
     - 1.08 V
     - 85 C
     - Slow and hot: the slowest delay line and word-line end
   * - ff_1v08_85c
     - ff
     - 1.08 V
     - 85 C
     - Most leakage against the least drive, for wake, access and standby
   * - ff_1v32_0c
     - ff
     - 1.32 V
     - 0 C
     - Fast and cold at high supply, the fast corner, for read disturb and
       write
   * - sf_1v08_0c
     - sf
     - 1.08 V
     - 0 C
     - Weak nMOS against strong pMOS, for read disturb and write
   * - fs_1v32_0c
     - fs
     - 1.32 V
     - 0 C
     - Strong nMOS against weak pMOS, for read disturb and write

Running the crossings
---------------------

``make crossings`` holds one target for each run, named
``crossing-BENCH_CROSSING``, and each target is a single ``signoff sim``
line. Run them four at a time and past any run that misses its row:

.. code-block:: sh

   make -j 4 -k crossings

Each run writes its logs under ``build/crossings/BENCH_CROSSING/``. Set
``CROSSINGS`` to write elsewhere and ``CROSSING_CORES`` to give each
``signoff sim`` more than one core for its samples. The 33 runs take about
20 minutes on four cores. The two wiring runs first extract the column and
write its scaled copies under ``build/crossings/``.

Every line names both the supply and the temperature. A value given with
``--at`` replaces only the row's value of the same name, so ``--corner fast``
alone would run rsnm and write_margin at the 1.08 V of their rows rather
than at 1.32 V.

For the 30-sample benches the figure is the one that the row judges: mean
minus three sigma of the 30 samples for rsnm and write_margin, and sigma for
sa_offset, with the sample standard deviation. The samples use the fixed
seeds of sign-off.

Results
-------

The wake and access figures below come from the extracted column, driven by
the schematic decoder, timing and header, as every macro bench now runs. So
does the standby figure. The sa_offset, rsnm and write_margin figures come
from the schematic cell and sense amplifier, as their rows do. All are from
``make -j 4 -k crossings`` on the working tree of 2026-12-25, with
``CROSSINGS`` set to a scratch folder, and the Run column names the target.
Every run met its row. The first wake and access runs, on the schematic
column, gave at most 0.33 ns less access time and 0.31 ns less wake time than
the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 16 10 8 30

   * - Bench
     - Process
     - Supply
     - Temp.
     - Figure
     - Row limit
     - Met
     - Run
   * - wake
     - ss
     - 1.08 V
     - 0 C
     - 13.45 ns
     - at most 20
     - yes
     - ``crossing-wake_ss_1v08_0c``
   * - wake
     - ss
     - 1.08 V
     - 85 C
     - 13.77 ns
     - at most 20
     - yes
     - ``crossing-wake_ss_1v08_85c``
   * - wake
     - ff
     - 1.08 V
     - 85 C
     - 12.62 ns
     - at most 20
     - yes
     - ``crossing-wake_ff_1v08_85c``
   * - wake
     - ff
     - 1.32 V
     - 0 C
     - 11.69 ns
     - at most 20
     - yes
     - ``crossing-wake_ff_1v32_0c``
   * - wake
     - sf
     - 1.08 V
     - 0 C
     - 12.75 ns
     - at most 20
     - yes
     - ``crossing-wake_sf_1v08_0c``
   * - wake
     - fs
     - 1.32 V
     - 0 C
     - 11.98 ns
     - at most 20
     - yes
     - ``crossing-wake_fs_1v32_0c``
   * - access
     - ss
     - 1.08 V
     - 0 C
     - 3.69 ns
     - at most 6
     - yes
     - ``crossing-access_ss_1v08_0c``
   * - access
     - ss
     - 1.08 V
     - 85 C
     - 4.02 ns
     - at most 6
     - yes
     - ``crossing-access_ss_1v08_85c``
   * - access
     - ff
     - 1.08 V
     - 85 C
     - 2.80 ns
     - at most 6
     - yes
     - ``crossing-access_ff_1v08_85c``
   * - access
     - ff
     - 1.32 V
     - 0 C
     - 1.83 ns
     - at most 6
     - yes
     - ``crossing-access_ff_1v32_0c``
   * - access
     - sf
     - 1.08 V
     - 0 C
     - 2.96 ns
     - at most 6
     - yes
     - ``crossing-access_sf_1v08_0c``
   * - access
     - fs
     - 1.32 V
     - 0 C
     - 2.12 ns
     - at most 6
     - yes
     - ``crossing-access_fs_1v32_0c``
   * - standby
     - ff
     - 1.08 V
     - 85 C
     - 52.1 nA
     - at most 200
     - yes
     - ``crossing-standby_ff_1v08_85c``
   * - sa_offset (sigma)
     - ss
     - 1.08 V
     - 0 C
     - 11.46 mV
     - at most 15
     - yes
     - ``crossing-sa_offset_ss_1v08_0c``
   * - sa_offset (sigma)
     - ss
     - 1.08 V
     - 85 C
     - 11.23 mV
     - at most 15
     - yes
     - ``crossing-sa_offset_ss_1v08_85c``
   * - sa_offset (sigma)
     - ff
     - 1.08 V
     - 85 C
     - 10.37 mV
     - at most 15
     - yes
     - ``crossing-sa_offset_ff_1v08_85c``
   * - sa_offset (sigma)
     - ff
     - 1.32 V
     - 0 C
     - 10.31 mV
     - at most 15
     - yes
     - ``crossing-sa_offset_ff_1v32_0c``
   * - sa_offset (sigma)
     - sf
     - 1.08 V
     - 0 C
     - 11.34 mV
     - at most 15
     - yes
     - ``crossing-sa_offset_sf_1v08_0c``
   * - sa_offset (sigma)
     - fs
     - 1.32 V
     - 0 C
     - 10.72 mV
     - at most 15
     - yes
     - ``crossing-sa_offset_fs_1v32_0c``
   * - rsnm (mean - 3 sigma)
     - ss
     - 1.08 V
     - 0 C
     - 246.3 mV
     - at least 40
     - yes
     - ``crossing-rsnm_ss_1v08_0c``
   * - rsnm (mean - 3 sigma)
     - ss
     - 1.08 V
     - 85 C
     - 242.5 mV
     - at least 40
     - yes
     - ``crossing-rsnm_ss_1v08_85c``
   * - rsnm (mean - 3 sigma)
     - ff
     - 1.08 V
     - 85 C
     - 180.6 mV
     - at least 40
     - yes
     - ``crossing-rsnm_ff_1v08_85c``
   * - rsnm (mean - 3 sigma)
     - ff
     - 1.32 V
     - 0 C
     - 207.1 mV
     - at least 40
     - yes
     - ``crossing-rsnm_ff_1v32_0c``
   * - rsnm (mean - 3 sigma)
     - sf
     - 1.08 V
     - 0 C
     - 259.9 mV
     - at least 40
     - yes
     - ``crossing-rsnm_sf_1v08_0c``
   * - rsnm (mean - 3 sigma)
     - fs
     - 1.32 V
     - 0 C
     - 208.5 mV
     - at least 40
     - yes
     - ``crossing-rsnm_fs_1v32_0c``
   * - write_margin (mean - 3 sigma)
     - ss
     - 1.08 V
     - 0 C
     - 211.3 mV
     - at least 100
     - yes
     - ``crossing-write_margin_ss_1v08_0c``
   * - write_margin (mean - 3 sigma)
     - ss
     - 1.08 V
     - 85 C
     - 235.2 mV
     - at least 100
     - yes
     - ``crossing-write_margin_ss_1v08_85c``
   * - write_margin (mean - 3 sigma)
     - ff
     - 1.08 V
     - 85 C
     - 300.7 mV
     - at least 100
     - yes
     - ``crossing-write_margin_ff_1v08_85c``
   * - write_margin (mean - 3 sigma)
     - ff
     - 1.32 V
     - 0 C
     - 432.1 mV
     - at least 100
     - yes
     - ``crossing-write_margin_ff_1v32_0c``
   * - write_margin (mean - 3 sigma)
     - sf
     - 1.08 V
     - 0 C
     - 197.6 mV
     - at least 100
     - yes
     - ``crossing-write_margin_sf_1v08_0c``
   * - write_margin (mean - 3 sigma)
     - fs
     - 1.32 V
     - 0 C
     - 449.0 mV
     - at least 100
     - yes
     - ``crossing-write_margin_fs_1v32_0c``

The rows of rsnm and write_margin sit at 1.08 V (write_margin also at 0 C),
so their runs at 1.32 V and at 85 C are held to a limit that the
specification sets elsewhere. The write_margin runs at ss and sf, 1.08 V,
0 C are the sign-off conditions of those corners.

The same runs print these figures, which no row but bit_line_split (access,
at the slow corner) and wake_inrush gates. All come from the extracted
column.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 12 12

   * - Figure
     - ss_1v08_0c
     - ss_1v08_85c
     - ff_1v08_85c
     - ff_1v32_0c
     - sf_1v08_0c
     - fs_1v32_0c
   * - Smallest bit-line split at SAE (access, mV)
     - 508.1
     - 548.2
     - 710.7
     - 1084.9
     - 513.3
     - 1123.9
   * - Word line falling to CLK falling (access, ns)
     - 1.69
     - 1.22
     - 2.28
     - 3.21
     - 2.20
     - 3.00
   * - Peak VDD current at wake (wake, mA)
     - 0.95
     - 1.13
     - 1.87
     - 3.59
     - 1.50
     - 2.67
   * - Charge of the wake cycle (wake, pC)
     - 2.44
     - 2.50
     - 2.72
     - 3.36
     - 2.52
     - 3.27
   * - Lowest VDD at the macro pin, behind 10 ohm (wake, mV)
     - 1070.5
     - 1068.8
     - 1061.3
     - 1284.1
     - 1065.0
     - 1293.3
   * - Peak word-line voltage in the wake ramp (wake, mV)
     - 72.5
     - 46.7
     - 40.0
     - 46.3
     - 47.6
     - 50.1

At ff, 1.08 V, 85 C the standby run splits its 52.1 nA into 51.8 nA through
VDD and 0.21 nA through the input pins, and a clock left running costs
1.01 uA at 100 MHz (extracted column). Standby stays highest at the row's own
1.32 V, which the sign-off run judges (see the README).

No block stopped working or missed a row at a crossing. The slowest wake
(13.77 ns), the slowest read access (4.02 ns) and the shortest word-line
margin (1.22 ns) all fall at ss, 1.08 V, 85 C, and the smallest read SNM
(180.6 mV) at ff, 1.08 V, 85 C.

Access after the SAE tap moved
------------------------------

The results above were taken before SAE moved to an earlier tap and before
the decoder, timing block and header were drawn. The access bench was run
again at every corner and access crossing with every drawn block extracted
(``signoff sim signoff/horam.toml access --corner C --at vdd=V --at temp=T
-j 1``), and the two wiring crossings by hand with the column's capacitors
scaled. Every run met its rows.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - t_access (ns)
     - Word line to CLK falling (ns)
     - Split at SAE (mV)
   * - ss, 1.08 V, 0 C (slow)
     - 2.87
     - 1.61
     - 194.0
   * - ss, 1.08 V, 85 C
     - 2.99
     - 1.38
     - 217.8
   * - tt, 1.2 V, 27 C (typical)
     - 1.85
     - 2.78
     - 336.4
   * - ff, 1.32 V, 0 C (fast)
     - 1.25
     - 3.48
     - 454.1
   * - sf, 1.08 V, 85 C
     - 2.31
     - 2.11
     - 206.5
   * - fs, 1.32 V, 85 C
     - 1.69
     - 2.94
     - 485.1
   * - ff, 1.08 V, 85 C
     - 1.92
     - 2.69
     - 287.0
   * - sf, 1.08 V, 0 C
     - 2.19
     - 2.33
     - 189.4
   * - fs, 1.32 V, 0 C
     - 1.53
     - 3.20
     - 493.4
   * - ff, 1.32 V, wiring 120%, 0 C
     - 1.29
     -
     - 415
   * - ff, 1.32 V, wiring 120%, 85 C
     - 1.44
     -
     - 399
   * - ss, 1.08 V, wiring 80%, 0 C
     - 2.75
     -
     - 213
   * - ss, 1.08 V, wiring 80%, 85 C
     - 2.87
     -
     - 240

The smallest split, 189.4 mV at sf, 1.08 V, 0 C, lies inside the 150 to
250 mV that the tap was placed for. These runs used the decoder before its
predecoder drivers grew. With the final decoder the word line ends later:
the access bench at slow gave 1.315 and 1.09 ns from the word line falling
to CLK falling at 0 and 85 C, with splits of 212.5 and 234.7 mV.

Passives against transistors
----------------------------

Horam contains no kit resistor or capacitor. Every capacitor in its
schematics is an estimated wire load, and the VDDP decoupling is a MOS
device, so this crossing concerns only the wiring of the drawn column. The
corners' ``res`` and ``cap`` keys select the kit's passive models and do not
reach the extracted wiring: the access run at ss, 1.08 V, 85 C gave the same
4.020 ns and 548.2 mV with ``cap = "wcs"`` and with ``cap = "bcs"``.
``make crossings`` therefore scales every extracted capacitor of the column
(``benches/scale_wiring.py``) and runs the access bench of
``benches/crossings.toml`` on the copies. The 20% swing is a bound chosen for
this check, not a figure of the kit.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 14 14 22

   * - Crossing
     - Temp.
     - Read access
     - Bit-line split
     - Word-line margin
     - Run
   * - ff, 1.32 V, wiring 120%
     - 0 C
     - 1.87 ns
     - 998.7 mV
     - 3.20 ns
     - ``crossing-access_ff_wiring120``
   * - ff, 1.32 V, wiring 120%
     - 85 C
     - 2.17 ns
     - 951.9 mV
     - 2.84 ns
     - ``crossing-access_ff_wiring120``
   * - ss, 1.08 V, wiring 80%
     - 0 C
     - 3.57 ns
     - 569.6 mV
     - 1.69 ns
     - ``crossing-access_ss_wiring80``
   * - ss, 1.08 V, wiring 80%
     - 85 C
     - 3.91 ns
     - 616.9 mV
     - 1.22 ns
     - ``crossing-access_ss_wiring80``

Fast transistors with the most wiring give the earliest SAE against the
slowest bit lines, and the split stays above 950 mV, against the 90 mV that
the bit_line_split row and the pattern bench require. The ss runs with the
least wiring are faster than the slow corner itself, as they should be.
