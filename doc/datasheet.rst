hohlok datasheet (draft)
========================

This draft holds the drawn DCO core alone. The description, ports, register map, operating conditions, every row of the specification with its source, the power by block and the routed logic follow with the rest of the IP.

Drawn DCO core
--------------

``dco_core`` is drawn by ``layout/dco_core.py`` (klayout.db and the kit's PCells, ``make layout``), checked and extracted for capacitance through ``signoff run signoff/dco_core.toml``, and simulated from its extracted netlist in every bench of ``signoff/hohlok.toml``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Source
   * - Size
     - 452.83 um x 95.00 um, 43,019 um2 (``dco_core.area_um2``)
     - extracted layout, CI run of the commit that the README names
   * - DRC (kit's KLayout deck, antennas and density not run), LVS
     - no violation, match
     - the same run
   * - Coil ports
     - ``tank_p``, ``tank_n`` and ``cs`` as TopMetal2 pins at the left edge; the coils are outside the cell
     - layout
   * - Other ports
     - labelled in place: ``vbp`` (Metal3), ``vdd`` and ``vvar`` (Metal1 rails of the driver rows), ``vss`` (Metal2), ``coarse0`` to ``coarse5`` and ``fine0`` to ``fine6`` (Metal2 at the driver inputs), ``prop`` (Metal3)
     - layout
   * - Band top, coarse and fine banks empty (``core_band_top``)
     - at least 4.10 GHz; the figures at each corner are in the README
     - extracted layout

.. image:: layout.png
   :alt: the drawn DCO core

The picture is made by ``scripts/layout_png.py`` from the GDS of ``make layout``.
