Real-number model
=================

``model/iref_model.sv`` describes the output of iref as a function of
temperature, supply and trim code, in amperes. It holds the two source
currents as tables, the subtracter as one ratio and the trim mirror as one
weight for the 48 fixed units and one for each bit. A testbench loads the
parameters of one corner with ``load(path)`` and then calls the functions
below.

Equations
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Value
   * - ``i1(T, VDD)``, ``i2(T, VDD)``
     - linear interpolation in the tables of I1 and I2, in temperature and
       supply
   * - ``idiff(T, VDD)``
     - Id = I1 - N x I2
   * - ``gain(code)``
     - (48 x w_base + sum over the set bits b of 2^b x w_b) / 20
   * - ``iout(T, VDD, code)``
     - gain(code) x Id

With every weight at 1.0 the gain is (48 + code) / 20, the ratio of the
trim mirror's output units to its 20 input units. Outside the table the
interpolation is extended linearly from the two nearest points.

Parameter file
--------------

The file is plain text. Its first line is a title, then come N, w_base, the
six bit weights from bit 0, the number of temperatures and of supplies, and
one line ``T VDD I1 I2`` for each point, with temperature outer and supply
inner.

Where the parameters come from
------------------------------

The model bench (``benches/model.py``) writes the file at each corner from
simulations of the same corner. iref_core is the layout extracted by
signoff, and the trim mirror, the ramp and the comparator are their
schematics. The circuit is iref_analog with a 0 V source between the core and
the trim mirror's input, so Id is read with the trim mirror as its load.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - I1
     - one 16/6 finger of the lntc4 mirror, copied on PD4 (= PG4) with its
       drain 0.2 V under VDD, times 4, and then times the copy scale k
   * - I2
     - one 4/8 unit of the lntc5 mirror, copied on BIAS with its drain
       0.2 V under VDD, times 10
   * - N and k
     - least squares of Id = k x I1 - N x I2 over the whole grid
   * - w_base
     - gain at code 0, times 20/48
   * - w_b
     - gain at code 2^b less the gain at code 0, times 20/2^b

The grid runs from -20 to 85 C in steps of 5 C at 1.62, 1.8 and 1.98 V,
with the trim mirror at code 32. The gains are taken at 27 C and the corner's
supply, as the output over Id. Over -20 to 85 C the gain at code 32 moves by
0.14% at tt, which the model leaves out.

Device names of the extracted core are renumbered, so the currents are read
from copy units outside the core. The subtracter copies I1 through its own
NMOS units at another drain voltage than the PMOS copy unit's, and the copy
units' drains sit near, not at, the mirrors' own. The fit therefore takes a
scale k on I1 besides N, and the table holds k x I1, the lntc4 current as the
subtracter copies it. In a trial on the schematic at tt and 1.8 V, with N
alone fitted, Id departed from the copies by up to 0.7%. The bench fails if the fitted Id departs from the simulated
one by more than 1% at any grid point.

Checking the model
------------------

The bench compiles the model with ``benches/model_tb.sv`` in Icarus Verilog
and evaluates it at code 32 and the corner's supply every 0.5 C from -20 to
85 C. It then simulates iref_analog on transistors at code 32, driven as in
the tempco bench, from -20 to 85 C in steps of 2.5 C, so that half of the
points fall between the grid's. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``error_pct``
     - largest | model / transistors - 1 | over -20 to 85 C
     - model_agreement, at most 2%
   * - ``variation_pct``
     - largest change of the model's output from its 27 C value over -20 to
       85 C
     - model_temperature, at most 5%
   * - ``ratio_n``, ``i1_scale``, ``base_weight``, ``bit0_weight`` to ``bit5_weight``
     - the parameters
     -
   * - ``i1_ua``, ``i2_ua``, ``idiff_ua``, ``iout_ua``
     - I1, I2, Id and the model's output at 27 C and the corner's supply
     -

It also leaves ``temperature.csv`` (columns ``temp_c``, ``transistor_a``,
``model_a``) and ``iref_model.params`` in its run folder. Any failed
simulation, compile or parse makes it exit non-zero.

Run the bench at typical with::

    make model

or at another corner with::

    signoff sim signoff/iref.toml model --corner ss_cold --out build/model_ss_cold

A corner takes about 1 min 45 s of processor time, and about 5 min on a
loaded machine.

Results
-------

The figures come from ``signoff sim signoff/iref.toml model`` at each corner,
with the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - error_pct
     - 0.176%
     - 0.239%
     - 0.541%
   * - variation_pct
     - 1.985%
     - 2.890%
     - 1.705%
   * - N
     - 1.1194
     - 1.1170
     - 1.1212
   * - k
     - 1.0141
     - 1.0121
     - 1.0162
   * - w_base
     - 1.0022
     - 1.0030
     - 1.0011
   * - w_0 to w_5
     - 1.0041, 1.0003, 1.0020, 1.0020, 1.0019, 1.0019
     - 0.9505, 0.9696, 0.9890, 0.9964, 1.0001, 1.0020
     - 1.0498, 1.0241, 1.0123, 1.0061, 1.0030, 1.0015
   * - I1 at 27 C
     - 3.259 uA
     - 3.126 uA
     - 3.391 uA
   * - I2 at 27 C
     - 1.659 uA
     - 1.646 uA
     - 1.655 uA
   * - Id at 27 C
     - 1.402 uA
     - 1.288 uA
     - 1.535 uA
   * - Model output at code 32 and 27 C
     - 5.621 uA
     - 5.164 uA
     - 6.147 uA

The weights of the low bits stray furthest from 1.0, by up to 5% at ss_cold
and ff_hot, but no bit's departure is worth more than 0.06 of one unit.

Planted fault
-------------

``tests/faults/subtracter_unit_dummy.patch`` wires one of the subtracter's
eleven lntc5 units as a dummy, in the layout script and the schematic
together, so LVS still matches and N falls to about 1.0. On a patched copy at
tt the model still follows the transistors (error_pct 0.158%), but its output
drifts by 8.23% over temperature, which fails model_temperature.
