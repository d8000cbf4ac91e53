Trim array layout
=================

The trim array is the only drawn block of the macro. ``layout/trim_array.py`` places the
kit's ``sg13_lv_pmos`` PCell (0.6/40 um, one finger) once for every unit of the
common-centroid map that ``scripts/gen_trim_array.py`` writes into
``circuits/trim_array.sp``: a core of 4 rows of 48 units, point-symmetric about its centre
with the diode group in the middle, and a ring of dummies around it, 6 rows of 50 in all.
The script places devices and straight wires only.

.. image:: trim_array.png
   :alt: The trim array, turned by 90 degrees, with the Metal3 straps along the bottom

Each unit's channel runs up its row. The source drops on Metal1 to its group's own Metal2
track below the row, and the drain rises to the DAC_OUT track above it, or to GATE for the
diode units. The gates are contacted on a poly tab beside each channel and joined by a
Metal2 strap across the middle of the row. Every dummy has its gate, source and drain on
VDD. Vertical Metal3 straps beside the units join the rows. They keep off the gate poly,
and a VDD strap lies between the switched source rails and DAC_OUT. A well tie ring, a
well tie down the middle of the array and a substrate tie ring surround the units.

Ports
-----

Every port is labelled on Metal3 at the top of its strap, in the top cell.

=========  ====================================================================
Port       Net
=========  ====================================================================
VDD        Well, dummies and the shield strap (also labelled on the Metal1 ring)
GATE       Gates of every unit, drains of the diode units
DIODE      Sources of the 25 diode units
DAC_OUT    Drains of the base and binary units
SRC_BASE   Sources of the 95 base units
SRC0..5    Sources of binary group k (2^k units)
=========  ====================================================================

The substrate ring has no port, because the array's schematic has none. The level above
must join it to VSS. The extracted netlist ties it to ground.

Building and checking
---------------------

Write the layout to ``build/gds/trim_array.gds`` with the Python that has the ``klayout``
module (``$PYTHON_EXE`` or ``python3``):

.. code-block:: sh

   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
   python3 layout/trim_array.py
   python3 layout/picture.py            # doc/trim_array.png

The script finds the kit's PCells through ``KLAYOUT_PATH``, which it sets to the kit's
KLayout folder when it is empty. The configuration ``signoff/trim_array.toml`` checks the
drawn array:

.. code-block:: sh

   signoff run signoff/trim_array.toml --only drc
   signoff run signoff/trim_array.toml --only lvs
   signoff run signoff/trim_array.toml --only pex

Its dac bench simulates the extracted array with the source switches from their
schematic, because only the array is drawn.

The project measures two of the kit's rules on the drawn array with its own script,
``layout/rules.py``. LU.b asks that every part of an N+ area outside a well lies within
20 um of a substrate tie. The wide-metal rules ask for 0.22 um beside Metal1 lines wider
than 0.3 um, 0.24 um beside Metal2 to Metal5 lines wider than 0.39 um (each over a run
above 1 um), 0.6 um where width and run pass 10 um, and 5 um beside TopMetal2 lines wider
than 5 um over a run above 50 um. ``tests/test_layout_rules.py`` checks the script on
small drawn cases and on the drawn array.

Results
-------

From the layout of this revision, with ``signoff run signoff/trim_array.toml --only drc``,
``--only lvs`` and ``--only pex``, and ``python3 layout/rules.py``:

==============================  ================================================
Check                           Result
==============================  ================================================
DRC (kit's KLayout deck)        0 errors
LVS (Magic and netgen)          match, 300 devices and 11 ports
Area                            28,383 um2 (94.9 x 299.1 um with the tie rings)
LU.b                            met, no N+ area outside a well
Wide-metal spacing              met, closest 0.51 um on Metal1 (0.22) and
                                0.60 um between the Metal3 straps (0.24)
==============================  ================================================

Wiring capacitance of the extracted array (Magic, capacitance only, every coupling
capacitor counted on both of its nets, 1636 fF in all):

=========  ========  ===================================================
Net        Total     Largest part
=========  ========  ===================================================
GATE       1036 fF   988 fF to VDD
DAC_OUT    100 fF    83 fF to VDD
SRC_BASE   162 fF    69 fF to SRC5, 39 fF to DIODE, 37 fF to VDD
SRC5       154 fF    69 fF to SRC_BASE, 65 fF to SRC4
SRC0       39 fF     18 fF to VDD, 13 fF to SRC1
=========  ========  ===================================================

The adjacent source tracks couple each other by 13 to 69 fF, so a code change that
switches one group's rail disturbs its neighbours for a moment. The coupling from every
source rail to GATE stays under 3.2 fF.
