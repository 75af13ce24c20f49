=================================
DyCML buffer lustick_dycml_buf_1
=================================

``lustick_dycml_buf_1`` is a dynamic current-mode logic (DyCML) buffer for IHP SG13G2. Its core is the DyCML gate of
Section 2 and Figure 1 of "Hybrid Dynamic Current Mode Logic (H-DyCML) with complementary pass-transistor logic". A
completion stage is added that drives ``CLKO`` rail to rail once the outputs are valid, and the next stage is clocked
from it. The cell is placed in the lustick row, 3.36 um high.

1. Function
===========

While ``CLK`` is low the cell precharges. ``m5`` and ``m6`` pull ``Y`` and ``Y_N`` to VDD, and ``m2`` resets node
``dc`` of the capacitor ``c1`` to VSS. When ``CLK`` rises, ``m2`` turns off and ``m1`` joins the tail of the pull-down
pair to ``dc``. ``m3`` discharges ``Y_N`` when ``A`` is high and ``m4`` discharges ``Y`` when ``A_N`` is high. The
discharge ends when ``dc`` has risen to meet the falling output. The pull-down current thus stops by itself, and no
static current flows in evaluation. The cross-coupled ``m7`` and ``m8`` hold the other output at VDD. Charge sharing
sets the low level, near VDD x CL / (CL + C1), where CL is the output's load and its own capacitance.

In evaluation ``Y`` follows ``A`` and ``Y_N`` follows ``A_N``, and in precharge both outputs are high. The inputs must
be complementary when ``CLK`` rises. Both sit high in precharge and one falls before ``CLK`` rises, as the outputs of a
driving stage do. The function is given below, where 1 and 0 are the DyCML levels of section 2.

======= ===== ======= ===== ======= ============================
``CLK`` ``A`` ``A_N`` ``Y`` ``Y_N`` ``CLKO``
======= ===== ======= ===== ======= ============================
0       x     x       1     1       0
1       1     0       1     0       1, once ``Y_N`` has fallen
1       0     1       0     1       1, once ``Y`` has fallen
======= ===== ======= ===== ======= ============================

``md1`` and ``md2`` raise ``det`` once either output has fallen by a PMOS threshold, and ``mdr`` resets it while
``CLK`` is low. A NAND of ``det`` and ``CLK`` and the driver ``mop`` and ``mon`` make ``CLKO`` = ``det`` AND ``CLK``.
``CLKO`` rises once an output has fallen and falls two gates after ``CLK``, whatever the outputs do, so the next stage
stops evaluating soon after this one precharges. Liberty gives ``CLKO`` the function ``CLK``, and the completion time
is carried by its ``CLK`` to ``CLKO`` arc.

2. Ports
========

The ports are listed below. A DyCML input is high at VDD - 0.1 V and falls to 0.4 x VDD. The max_capacitance of each
output is set in the cell source to three inputs of its own kind (three ``CLK`` pins for ``CLKO``) and 5 fF of routed
wire. The benches run every output at that load.

.. include:: buf_figures.rst
   :start-after: .. begin ports
   :end-before: .. end ports

3. Devices and size
===================

The cell holds 24 low-voltage devices of the kit, listed below with the sizes of the cell source. W is the width of
all fingers of a device together.

.. include:: buf_figures.rst
   :start-after: .. begin devices
   :end-before: .. end devices

``c1`` is a PMOS gate capacitor with source, drain and bulk on VDD, so it stays in inversion while ``dc`` rises during
evaluation. Its two 1.05 um fingers are wider than the P row and reach across the channel. ``mckp`` and ``mckn`` invert
``CLK`` for ``m2``, and ``mckp2`` and ``mckn2`` invert it again for ``mdr`` at the other end of the cell, because no
channel track is free to carry ``clk_n`` across. The NAND of the completion stage is skewed for an early trip, with a
narrow PMOS (``mgp1``) on ``det`` beside two NMOS stacks (``mgn1a`` to ``mgn2b``).

The size of the cell is compared below with the kit's latch ``sg13g2_dlhq_1``. The lustick row is lower than the
kit's 3.78 um CoreSite, and the buffer does not share rows with kit cells.

.. include:: buf_figures.rst
   :start-after: .. begin area
   :end-before: .. end area

4. Specification
================

The buffer is judged by the rows of the lustick specification at four corners. The benches run on the extracted
netlist, drive the data at the DyCML levels, clock the cell at 500 MHz with a 50% duty cycle and 20 ps edges, and
load each output with its max_capacitance. Delays are taken at 0.7 x VDD. ``buf_light_swing`` and ``buf_light_high``
are the project's own rows and put a fifth of max_capacitance on ``Y`` and ``Y_N``. ``buf_t_c`` and ``buf_t_r`` are
the project's own too and take ``CLKO`` at 0.5 x VDD. Their values are not among the signoff values, because one of
the four runs gave none, and are read from the reduction of bench ``buf_completion`` in the same run. The rows and
their values are given below.

.. include:: buf_figures.rst
   :start-after: .. begin rows
   :end-before: .. end rows

Six rows are missed and two have no value at one corner. The pending list of the signoff holds each of them with its
reason.

* ``buf_high`` is missed at every corner. ``CLK`` couples through ``m5`` and ``m6`` and lifts the high output 0.07 to
  0.11 V above VDD at its rising edge, and the drop is taken from that lifted level.
* ``buf_light_high`` is missed at every corner for the same reason, since the lift is larger on a lightly loaded
  output.
* ``buf_fall_spread`` is missed at every corner. In the extracted netlist ``CLK`` couples 0.94 fF into ``Y_N``
  against 0.40 fF into ``Y``, so ``Y_N`` starts higher and reaches 0.7 x VDD about 8 ps later.
* ``buf_clko`` is missed at slow_0p90V_125C, and ``buf_t_c`` and ``buf_t_r`` have no value there. At that corner
  ``CLKO`` rises in none of the six cycles of the bench and stays below 0.3 x VDD.
* ``buf_cascade`` is met only at typ_1p20V_25C. Each stage of the chain loses t_c - t_r of its phase (381 ps at
  slow_1p08V_125C), and at the three slower corners the last stage's ``CLKO`` rises after its clock has fallen.
* ``buf_kit`` is a stretch row. The buffer's delay is more than twice that of ``sg13g2_inv_1`` at the same load.

The checks of the same run are listed below.

.. include:: buf_figures.rst
   :start-after: .. begin checks
   :end-before: .. end checks

``drc`` is open because signoff lays each fill cell between two buffers with taps at the row's ends only, and the
buffers' far ends lie more than 20 um from a tie (LU.a, LU.b). ``spec`` is open for the rows above and for those of
the cells not built yet. The drc check does not run the antenna rules. The arcs check compares the delay,
slew, energy, capacitance and leakage entries of the Liberty with ngspice, but does not simulate min_pulse_width,
setup or hold.

5. Timing and power
===================

The Liberty of each corner is written by lustick/charlib from ngspice runs on the extracted netlist. A DyCML output
does not reach the usual 50% and 20% points at every corner, so delays are taken at 70% of VDD on input and output,
and slews from 90% to 50% of VDD. The delays below are those of the discharging output in evaluation and of its
precharge rise, at a ``CLK`` slew of 60 ps and at the largest load of each table, which is the output's
max_capacitance. The ``CLK`` to ``CLKO`` tables hold ``Y`` and ``Y_N`` at 1 fF. In a chain, where ``Y`` and ``Y_N``
carry the next stage and its wire, ``CLKO`` rises later than these tables give.

.. include:: buf_figures.rst
   :start-after: .. begin timing
   :end-before: .. end timing

Setup is the least time by which the falling data input crosses 0.7 x VDD before ``CLK`` rises. Hold is the least
time after ``CLK`` falls before the input may return high. Both are found by bisection with a data slew of 0.24 ns, and
a point passes while the delay grows by at most 10% and the swing at the ``CLK`` fall keeps 90% of its reference. A
negative setup means the input may fall after ``CLK`` rises, and a negative hold means it may return before ``CLK``
falls, as it does when the driving stage precharges.

min_pulse_width_high is the ``CLK`` to ``CLKO`` rise of a stage clocked by a ``CLKO`` like its own, with every output
at its max_capacitance. At slow_0p90V_125C it is longer than the 1 ns high phase of the 500 MHz clock, which agrees
with bench ``buf``, where ``CLKO`` never rises at that corner. The ``CLK`` to ``CLKO`` rise in the table above, with
``Y`` and ``Y_N`` lightly loaded, is shorter and must not be used to clock a chain at that corner.

The pin capacitances, the leakage and the energy of one cycle are given below. Cell leakage is the mean over the
states of ``CLK`` and the data pair. The energy of one cycle is the rise_power plus fall_power of ``Y`` from ``CLK`` at
the smallest slew (10 ps) and load (1 fF). It is the supply energy of one evaluation and precharge, less the energy
that charges the load itself.

.. include:: buf_figures.rst
   :start-after: .. begin power
   :end-before: .. end power

6. Evaluation waveform
======================

The waveform below is one cycle of bench ``buf`` at typ_1p20V_25C with ``A`` = 0. ``A`` falls at 2.5 ns in
precharge, ``CLK`` rises at 3 ns and ``Y`` discharges, and ``CLKO`` rises once ``Y`` has fallen. When ``CLK`` falls at
4 ns, ``CLKO`` follows it, ``A`` returns high and ``Y`` is precharged. Note the lift of ``Y_N`` above VDD at the
``CLK`` rise, which is what ``buf_high`` measures.

.. include:: buf_figures.rst
   :start-after: .. begin plot
   :end-before: .. end plot
